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
xtop vdd coarse8 sky130_fd_pr__res_generic_po w=1 l=184.25 $ 9.41k, coarse8 at 1.33 V with 50 uA
xsegment7 coarse8 coarse7 sky130_fd_pr__res_generic_po w=1 l=7.834 $ 400 ohm, 20 mV a segment
xsegment6 coarse7 coarse6 sky130_fd_pr__res_generic_po w=1 l=7.834 $ as segment7
xsegment5 coarse6 coarse5 sky130_fd_pr__res_generic_po w=1 l=7.834 $ as segment7
xsegment4 coarse5 coarse4 sky130_fd_pr__res_generic_po w=1 l=7.834 $ as segment7
xsegment3 coarse4 coarse3 sky130_fd_pr__res_generic_po w=1 l=7.834 $ as segment7
xsegment2 coarse3 coarse2 sky130_fd_pr__res_generic_po w=1 l=7.834 $ as segment7
xsegment1 coarse2 coarse1 sky130_fd_pr__res_generic_po w=1 l=7.834 $ as segment7
xsegment0 coarse1 coarse0 sky130_fd_pr__res_generic_po w=1 l=7.834 $ as segment7
xbottom coarse0 vss sky130_fd_pr__res_generic_po w=1 l=458.7 $ 23.4k, coarse0 at 1.17 V

* POSITIVE SEGMENT SELECTION
xp_low0_0a coarse0 c3 p_low1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, carries the fine string current with little drop
xp_low0_0b coarse1 cb3 p_low1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low0_1a coarse2 c3 p_low1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low0_1b coarse3 cb3 p_low1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low0_2a coarse4 c3 p_low1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low0_2b coarse5 cb3 p_low1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low0_3a coarse6 c3 p_low1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low0_3b coarse7 cb3 p_low1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low1_0a p_low1_0 c4 p_low2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low1_0b p_low1_1 cb4 p_low2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low1_1a p_low1_2 c4 p_low2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low1_1b p_low1_3 cb4 p_low2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low2_0a p_low2_0 c5 p_low vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_low2_0b p_low2_1 cb5 p_low vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high0_0a coarse1 c3 p_high1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p_low0_0a
xp_high0_0b coarse2 cb3 p_high1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high0_1a coarse3 c3 p_high1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high0_1b coarse4 cb3 p_high1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high0_2a coarse5 c3 p_high1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high0_2b coarse6 cb3 p_high1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high0_3a coarse7 c3 p_high1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high0_3b coarse8 cb3 p_high1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high1_0a p_high1_0 c4 p_high2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high1_0b p_high1_1 cb4 p_high2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high1_1a p_high1_2 c4 p_high2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high1_1b p_high1_3 cb4 p_high2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high2_0a p_high2_0 c5 p_high vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xp_high2_0b p_high2_1 cb5 p_high vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree

* POSITIVE FINE STRING
xp_unit0 p_low p_fine1 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ 300k, 2.4M a string keeps the switch drop near 0.3% of a segment
xp_unit1 p_fine1 p_fine2 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xp_unit2 p_fine2 p_fine3 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xp_unit3 p_fine3 p_fine4 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xp_unit4 p_fine4 p_fine5 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xp_unit5 p_fine5 p_fine6 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xp_unit6 p_fine6 p_fine7 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xp_unit7 p_fine7 p_high vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xp_tap0_0a p_low c0 p_tap1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no dc current
xp_tap0_0b p_fine1 cb0 p_tap1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap0_1a p_fine2 c0 p_tap1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap0_1b p_fine3 cb0 p_tap1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap0_2a p_fine4 c0 p_tap1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap0_2b p_fine5 cb0 p_tap1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap0_3a p_fine6 c0 p_tap1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap0_3b p_fine7 cb0 p_tap1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap1_0a p_tap1_0 c1 p_tap2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap1_0b p_tap1_1 cb1 p_tap2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap1_1a p_tap1_2 c1 p_tap2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap1_1b p_tap1_3 cb1 p_tap2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap2_0a p_tap2_0 c2 refp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xp_tap2_0b p_tap2_1 cb2 refp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree

* NEGATIVE SEGMENT SELECTION
* The code is inverted, so refn takes the mirror segment and counts down from its top.
xn_low0_0a coarse0 cb3 n_low1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p_low0_0a
xn_low0_0b coarse1 c3 n_low1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low0_1a coarse2 cb3 n_low1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low0_1b coarse3 c3 n_low1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low0_2a coarse4 cb3 n_low1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low0_2b coarse5 c3 n_low1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low0_3a coarse6 cb3 n_low1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low0_3b coarse7 c3 n_low1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low1_0a n_low1_0 cb4 n_low2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low1_0b n_low1_1 c4 n_low2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low1_1a n_low1_2 cb4 n_low2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low1_1b n_low1_3 c4 n_low2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low2_0a n_low2_0 cb5 n_low vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_low2_0b n_low2_1 c5 n_low vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high0_0a coarse1 cb3 n_high1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p_low0_0a
xn_high0_0b coarse2 c3 n_high1_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high0_1a coarse3 cb3 n_high1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high0_1b coarse4 c3 n_high1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high0_2a coarse5 cb3 n_high1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high0_2b coarse6 c3 n_high1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high0_3a coarse7 cb3 n_high1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high0_3b coarse8 c3 n_high1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high1_0a n_high1_0 cb4 n_high2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high1_0b n_high1_1 c4 n_high2_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high1_1a n_high1_2 cb4 n_high2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high1_1b n_high1_3 c4 n_high2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high2_0a n_high2_0 cb5 n_high vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree
xn_high2_0b n_high2_1 c5 n_high vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the tree

* NEGATIVE FINE STRING
xn_unit0 n_low n_fine1 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xn_unit1 n_fine1 n_fine2 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xn_unit2 n_fine2 n_fine3 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xn_unit3 n_fine3 n_fine4 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xn_unit4 n_fine4 n_fine5 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xn_unit5 n_fine5 n_fine6 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xn_unit6 n_fine6 n_fine7 vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xn_unit7 n_fine7 n_high vss sky130_fd_pr__res_high_po w=0.35 l=324 $ as p_unit0
xn_tap0_0a n_fine1 cb0 n_tap1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as p_tap0_0a
xn_tap0_0b n_fine2 c0 n_tap1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap0_1a n_fine3 cb0 n_tap1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap0_1b n_fine4 c0 n_tap1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap0_2a n_fine5 cb0 n_tap1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap0_2b n_fine6 c0 n_tap1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap0_3a n_fine7 cb0 n_tap1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap0_3b n_high c0 n_tap1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap1_0a n_tap1_0 cb1 n_tap2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap1_0b n_tap1_1 c1 n_tap2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap1_1a n_tap1_2 cb1 n_tap2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap1_1b n_tap1_3 c1 n_tap2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap2_0a n_tap2_0 cb2 refn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree
xn_tap2_0b n_tap2_1 c2 refn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the tree

* DECOUPLING
xdecouple_p refp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF holds refp against slicer kickback
xdecouple_n refn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as decouple_p
.ends
