.subckt thr_dac c0 c1 c2 c3 c4 c5 refp refn vdd vss

* CODE INVERTERS
xinv_p0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
xinv_n0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
xinv_p1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_p0
xinv_n1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_n0
xinv_p2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_p0
xinv_n2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_n0
xinv_p3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_p0
xinv_n3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_n0
xinv_p4 cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_p0
xinv_n4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_n0
xinv_p5 cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_p0
xinv_n5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as inv_n0

* COARSE STRING
xtop vdd coarse8 sky130_fd_pr__res_generic_po w=1 l=347.3 m=3 $ 5.9k, coarse8 at 1.36 V with 75 uA
xsegment7 coarse8 coarse7 sky130_fd_pr__res_generic_po w=1 l=20.9 m=3 $ 357 ohm, 26.7 mV a segment reaches 195 mV at slow_cold
xsegment6 coarse7 coarse6 sky130_fd_pr__res_generic_po w=1 l=20.9 m=3 $ as segment7
xsegment5 coarse6 coarse5 sky130_fd_pr__res_generic_po w=1 l=20.9 m=3 $ as segment7
xsegment4 coarse5 coarse4 sky130_fd_pr__res_generic_po w=1 l=20.9 m=3 $ as segment7
xsegment3 coarse4 coarse3 sky130_fd_pr__res_generic_po w=1 l=20.9 m=3 $ as segment7
xsegment2 coarse3 coarse2 sky130_fd_pr__res_generic_po w=1 l=20.9 m=3 $ as segment7
xsegment1 coarse2 coarse1 sky130_fd_pr__res_generic_po w=1 l=20.9 m=3 $ as segment7
xsegment0 coarse1 coarse0 sky130_fd_pr__res_generic_po w=1 l=20.9 m=3 $ as segment7
xbottom coarse0 vss sky130_fd_pr__res_generic_po w=1 l=895.7 m=3 $ 15.2k, coarse0 at 1.14 V with the middle tap kept at 1.25 V

* SEGMENT DECODER
* select0 to select7 are low for the selected segment. Each drives one switch at both ends of both fine strings.
xselect0_p0 select0 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switches only with the code
xselect0_p1 select0 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as select0_p0
xselect0_p2 select0 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as select0_p0
xselect0_n0 select0 cb3 select0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as select0_p0
xselect0_n1 select0_1 cb4 select0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as select0_p0
xselect0_n2 select0_2 cb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as select0_p0
xselect1_p0 select1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect1_p1 select1 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect1_p2 select1 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect1_n0 select1 c3 select1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect1_n1 select1_1 cb4 select1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect1_n2 select1_2 cb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect2_p0 select2 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect2_p1 select2 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect2_p2 select2 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect2_n0 select2 cb3 select2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect2_n1 select2_1 c4 select2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect2_n2 select2_2 cb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect3_p0 select3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect3_p1 select3 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect3_p2 select3 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect3_n0 select3 c3 select3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect3_n1 select3_1 c4 select3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect3_n2 select3_2 cb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect4_p0 select4 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect4_p1 select4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect4_p2 select4 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect4_n0 select4 cb3 select4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect4_n1 select4_1 cb4 select4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect4_n2 select4_2 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect5_p0 select5 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect5_p1 select5 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect5_p2 select5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect5_n0 select5 c3 select5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect5_n1 select5_1 cb4 select5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect5_n2 select5_2 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect6_p0 select6 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect6_p1 select6 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect6_p2 select6 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect6_n0 select6 cb3 select6_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect6_n1 select6_1 c4 select6_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect6_n2 select6_2 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect7_p0 select7 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect7_p1 select7 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect7_p2 select7 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect7_n0 select7 c3 select7_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect7_n1 select7_1 c4 select7_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder
xselect7_n2 select7_2 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the decoder

* POSITIVE SEGMENT SWITCHES
xp_low0 coarse0 select0 p_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, the fine string's 0.25 uA drops about 0.1 mV across it
xp_high0 coarse1 select0 p_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_low1 coarse1 select1 p_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_high1 coarse2 select1 p_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_low2 coarse2 select2 p_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_high2 coarse3 select2 p_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_low3 coarse3 select3 p_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_high3 coarse4 select3 p_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_low4 coarse4 select4 p_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_high4 coarse5 select4 p_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_low5 coarse5 select5 p_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_high5 coarse6 select5 p_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_low6 coarse6 select6 p_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_high6 coarse7 select6 p_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_low7 coarse7 select7 p_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xp_high7 coarse8 select7 p_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches

* POSITIVE FINE STRING
xp_unit0 p_low p_fine1 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ 4.4k, a string of about 100 segments loads its segment by 1%
xp_unit1 p_fine1 p_fine2 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xp_unit2 p_fine2 p_fine3 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xp_unit3 p_fine3 p_fine4 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xp_unit4 p_fine4 p_fine5 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xp_unit5 p_fine5 p_fine6 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xp_unit6 p_fine6 p_fine7 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xp_unit7 p_fine7 p_high vss sky130_fd_pr__res_high_po w=0.35 l=10.6 m=3 $ 3.8k, shortened to absorb that loading, which adds 0.8 mV to the step onto the next segment
xp_tap0_0a p_low c0 p_tap1_0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ no dc current, 8 um as the lowest taps sit at threshold at slow_cold
xp_tap0_0b p_fine1 cb0 p_tap1_0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap0_1a p_fine2 c0 p_tap1_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap0_1b p_fine3 cb0 p_tap1_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap0_2a p_fine4 c0 p_tap1_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap0_2b p_fine5 cb0 p_tap1_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap0_3a p_fine6 c0 p_tap1_3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap0_3b p_fine7 cb0 p_tap1_3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap1_0a p_tap1_0 c1 p_tap2_0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap1_0b p_tap1_1 cb1 p_tap2_0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap1_1a p_tap1_2 c1 p_tap2_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap1_1b p_tap1_3 cb1 p_tap2_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap2_0a p_tap2_0 c2 refp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xp_tap2_0b p_tap2_1 cb2 refp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree

* NEGATIVE SEGMENT SWITCHES
* The decoder lines run in reverse, so refn takes the mirror segment, and its fine tree takes the inverted
* code and counts down from n_high.
xn_low7 coarse7 select0 n_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as p_low0
xn_high7 coarse8 select0 n_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_low6 coarse6 select1 n_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_high6 coarse7 select1 n_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_low5 coarse5 select2 n_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_high5 coarse6 select2 n_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_low4 coarse4 select3 n_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_high4 coarse5 select3 n_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_low3 coarse3 select4 n_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_high3 coarse4 select4 n_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_low2 coarse2 select5 n_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_high2 coarse3 select5 n_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_low1 coarse1 select6 n_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_high1 coarse2 select6 n_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_low0 coarse0 select7 n_low vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches
xn_high0 coarse1 select7 n_high vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the switches

* NEGATIVE FINE STRING
xn_unit0 n_low n_fine1 vss sky130_fd_pr__res_high_po w=0.35 l=10.6 m=3 $ as p_unit7, at this string's untapped end
xn_unit1 n_fine1 n_fine2 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xn_unit2 n_fine2 n_fine3 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xn_unit3 n_fine3 n_fine4 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xn_unit4 n_fine4 n_fine5 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xn_unit5 n_fine5 n_fine6 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xn_unit6 n_fine6 n_fine7 vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xn_unit7 n_fine7 n_high vss sky130_fd_pr__res_high_po w=0.35 l=12.2 m=3 $ as p_unit0
xn_tap0_0a n_fine1 cb0 n_tap1_0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as p_tap0_0a
xn_tap0_0b n_fine2 c0 n_tap1_0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap0_1a n_fine3 cb0 n_tap1_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap0_1b n_fine4 c0 n_tap1_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap0_2a n_fine5 cb0 n_tap1_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap0_2b n_fine6 c0 n_tap1_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap0_3a n_fine7 cb0 n_tap1_3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap0_3b n_high c0 n_tap1_3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap1_0a n_tap1_0 cb1 n_tap2_0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap1_0b n_tap1_1 c1 n_tap2_0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap1_1a n_tap1_2 cb1 n_tap2_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap1_1b n_tap1_3 c1 n_tap2_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap2_0a n_tap2_0 cb2 refn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree
xn_tap2_0b n_tap2_1 c2 refn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the tree

* DECOUPLING
* The slicer's w=3 l=0.3 reference pair kicks two to three times the charge of the w=1.5 l=0.15 pair,
* so every string resistor is three in parallel (m=3) and the capacitors are three times larger. The
* kickback falls by three, and only the tap switches, which did not shrink, slow the settling.
xdecouple_p refp vss sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ 1.56 pF, keeps kickback below 1 mV at the end codes
xdecouple_n refn vss sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ as decouple_p
.ends
