.subckt tx_driver m0p m0n m1p m1n lp ln s0 s1 s2 padp padn vbn vbp vdd vss

* CODE COMPLEMENTS
Xpinv0 sb0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xninv0 sb0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpinv1 sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xninv1 sb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpinv2 sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xninv2 sb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* GM2 GATE LEVEL SHIFT
Xlsp padp ap vss sky130_fd_pr__res_high_po w=1.41 l=4.0 $ 1.2 kohm, the lift current raises the Gm2 gates 0.3 V at unity gain
Xlip ap vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=8 ad=27.84 as=34.8 pd=2.32 ps=98.9 $ eight cells at the mirror's length (about 250 uA), folded so the Gm2 gate node stays light
Xlsn padn an vss sky130_fd_pr__res_high_po w=1.41 l=4.0
Xlin an vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=8 ad=27.84 as=34.8 pd=2.32 ps=98.9

* GM2 GATE DELAY
Xcgp0 ap kgp0 sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94 $ 160 fF a weight, so with the lift resistor the Gm2 pole falls to about 100 MHz at code 7, where its late current offsets the short channel's slow impedance droop
Xswgp0 kgp0 s0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um a weight, about 190 ohm, a sixth of the lift resistor
Xcgn0 an kgn0 sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
Xswgn0 kgn0 s0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcgp1 ap kgp1 sky130_fd_pr__cap_mim_m3_1 w=12.65 l=12.65
Xswgp1 kgp1 s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xcgn1 an kgn1 sky130_fd_pr__cap_mim_m3_1 w=12.65 l=12.65
Xswgn1 kgn1 s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xcgp2 ap kgp2 sky130_fd_pr__cap_mim_m3_1 w=17.89 l=17.89
Xswgp2 kgp2 s2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Xcgn2 an kgn2 sky130_fd_pr__cap_mim_m3_1 w=17.89 l=17.89
Xswgn2 kgn2 s2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* UNIT M0
Xtfm0 tm0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=6 $ fixed share of the top tail
Xtcm0 tm0 cmd vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.4 ad=11.14 as=11.14 pd=77.38 ps=77.38 m=5 $ CMFB share, long enough to track the loop diode with 0.25 V across it at slow_cold
Xg1ppm0 padp m0n tm0 tm0 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9 $ wide, body on the tail node, so the top tail keeps margin at slow_cold
Xg1pnm0 padn m0p tm0 tm0 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
Xg1npm0 padp m0n bm0 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ wide so the bottom tail keeps margin at slow_cold
Xg1nnm0 padn m0p bm0 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
Xtbm0 bm0 vbn vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 m=14 $ Gm1 share that the code never moves, 82% of the unit tail
Xtspm00 dpm00 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 0.625 cell a weight over the two Gm2 sources, so code 7 moves 18% of the unit tail and Gm2 times the load stays below 0.12
Xsw1pm00 dpm00 sb0 bm0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsw2pm00 dpm00 s0 epm00 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtxpm00 xpm00 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um, the narrowest cell, makes up what a partly steered Gm2 loses from the outer level
Xsw3pm00 xpm00 s0 epm00 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtsnm00 dnm00 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xsw1nm00 dnm00 sb0 bm0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsw2nm00 dnm00 s0 enm00 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtxnm00 xnm00 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw3nm00 xnm00 s0 enm00 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtum00 um00 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ top cells that follow the extra bottom current, so the CMFB stays centred
Xsw4m00 tm0 sb0 um00 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um, so the followed top cells keep their saturation margin at ss and -40 C
Xg2pm00 padp an epm00 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um a weight keeps Gm2 near weak inversion and its gates light
Xg2nm00 padn ap enm00 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrgm00 epm00 enm00 vss sky130_fd_pr__res_high_po w=0.35 l=2.88 $ 3.8 kohm a weight, so Gm2 stays linear over the outer swing
Xtspm01 dpm01 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Xsw1pm01 dpm01 sb1 bm0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xsw2pm01 dpm01 s1 epm01 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xtxpm01 xpm01 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xsw3pm01 xpm01 s1 epm01 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xtsnm01 dnm01 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Xsw1nm01 dnm01 sb1 bm0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xsw2nm01 dnm01 s1 enm01 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xtxnm01 xnm01 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xsw3nm01 xnm01 s1 enm01 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xtum01 um01 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=2
Xsw4m01 tm0 sb1 um01 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
Xg2pm01 padp an epm01 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xg2nm01 padn ap enm01 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xrgm01 epm01 enm01 vss sky130_fd_pr__res_high_po w=0.35 l=2.88 m=2
Xtspm02 dpm02 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4
Xsw1pm02 dpm02 sb2 bm0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xsw2pm02 dpm02 s2 epm02 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xtxpm02 xpm02 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xsw3pm02 xpm02 s2 epm02 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
Xtsnm02 dnm02 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4
Xsw1nm02 dnm02 sb2 bm0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xsw2nm02 dnm02 s2 enm02 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xtxnm02 xnm02 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xsw3nm02 xnm02 s2 enm02 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
Xtum02 um02 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4
Xsw4m02 tm0 sb2 um02 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4
Xg2pm02 padp an epm02 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Xg2nm02 padn ap enm02 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Xrgm02 epm02 enm02 vss sky130_fd_pr__res_high_po w=0.35 l=2.88 m=4

* UNIT M1
Xtfm1 tm1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=6 $ fixed share of the top tail
Xtcm1 tm1 cmd vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.4 ad=11.14 as=11.14 pd=77.38 ps=77.38 m=5 $ CMFB share, long enough to track the loop diode with 0.25 V across it at slow_cold
Xg1ppm1 padp m1n tm1 tm1 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9 $ wide, body on the tail node, so the top tail keeps margin at slow_cold
Xg1pnm1 padn m1p tm1 tm1 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
Xg1npm1 padp m1n bm1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ wide so the bottom tail keeps margin at slow_cold
Xg1nnm1 padn m1p bm1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
Xtbm1 bm1 vbn vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 m=14
Xtspm10 dpm10 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xsw1pm10 dpm10 sb0 bm1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsw2pm10 dpm10 s0 epm10 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtxpm10 xpm10 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw3pm10 xpm10 s0 epm10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtsnm10 dnm10 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xsw1nm10 dnm10 sb0 bm1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsw2nm10 dnm10 s0 enm10 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtxnm10 xnm10 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw3nm10 xnm10 s0 enm10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtum10 um10 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xsw4m10 tm1 sb0 um10 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xg2pm10 padp an epm10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xg2nm10 padn ap enm10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrgm10 epm10 enm10 vss sky130_fd_pr__res_high_po w=0.35 l=2.88
Xtspm11 dpm11 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Xsw1pm11 dpm11 sb1 bm1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xsw2pm11 dpm11 s1 epm11 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xtxpm11 xpm11 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xsw3pm11 xpm11 s1 epm11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xtsnm11 dnm11 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Xsw1nm11 dnm11 sb1 bm1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xsw2nm11 dnm11 s1 enm11 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xtxnm11 xnm11 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xsw3nm11 xnm11 s1 enm11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xtum11 um11 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=2
Xsw4m11 tm1 sb1 um11 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
Xg2pm11 padp an epm11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xg2nm11 padn ap enm11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xrgm11 epm11 enm11 vss sky130_fd_pr__res_high_po w=0.35 l=2.88 m=2
Xtspm12 dpm12 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4
Xsw1pm12 dpm12 sb2 bm1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xsw2pm12 dpm12 s2 epm12 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xtxpm12 xpm12 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xsw3pm12 xpm12 s2 epm12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
Xtsnm12 dnm12 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4
Xsw1nm12 dnm12 sb2 bm1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xsw2nm12 dnm12 s2 enm12 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xtxnm12 xnm12 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xsw3nm12 xnm12 s2 enm12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
Xtum12 um12 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4
Xsw4m12 tm1 sb2 um12 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4
Xg2pm12 padp an epm12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Xg2nm12 padn ap enm12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Xrgm12 epm12 enm12 vss sky130_fd_pr__res_high_po w=0.35 l=2.88 m=4

* UNIT L
Xtfl tl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=6 $ fixed share of the top tail
Xtcl tl cmd vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.4 ad=11.14 as=11.14 pd=77.38 ps=77.38 m=5 $ CMFB share, long enough to track the loop diode with 0.25 V across it at slow_cold
Xg1ppl padp ln tl tl sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9 $ wide, body on the tail node, so the top tail keeps margin at slow_cold
Xg1pnl padn lp tl tl sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
Xg1npl padp ln bl vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ wide so the bottom tail keeps margin at slow_cold
Xg1nnl padn lp bl vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
Xtbl bl vbn vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 m=14
Xtspl0 dpl0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xsw1pl0 dpl0 sb0 bl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsw2pl0 dpl0 s0 epl0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtxpl0 xpl0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um in the LSB unit, which holds the inner levels at a third as the code rises
Xsw3pl0 xpl0 s0 epl0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtsnl0 dnl0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xsw1nl0 dnl0 sb0 bl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsw2nl0 dnl0 s0 enl0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtxnl0 xnl0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xsw3nl0 xnl0 s0 enl0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtul0 ul0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ follows most of the LSB unit's extra bottom current, and the CMFB takes the rest
Xsw4l0 tl sb0 ul0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xg2pl0 padp an epl0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xg2nl0 padn ap enl0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrgl0 epl0 enl0 vss sky130_fd_pr__res_high_po w=0.35 l=2.88
Xtspl1 dpl1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Xsw1pl1 dpl1 sb1 bl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xsw2pl1 dpl1 s1 epl1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xtxpl1 xpl1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2
Xsw3pl1 xpl1 s1 epl1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xtsnl1 dnl1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Xsw1nl1 dnl1 sb1 bl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xsw2nl1 dnl1 s1 enl1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
Xtxnl1 xnl1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2
Xsw3nl1 xnl1 s1 enl1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xtul1 ul1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 m=2
Xsw4l1 tl sb1 ul1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
Xg2pl1 padp an epl1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xg2nl1 padn ap enl1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xrgl1 epl1 enl1 vss sky130_fd_pr__res_high_po w=0.35 l=2.88 m=2
Xtspl2 dpl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4
Xsw1pl2 dpl2 sb2 bl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xsw2pl2 dpl2 s2 epl2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xtxpl2 xpl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
Xsw3pl2 xpl2 s2 epl2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
Xtsnl2 dnl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4
Xsw1nl2 dnl2 sb2 bl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xsw2nl2 dnl2 s2 enl2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
Xtxnl2 xnl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
Xsw3nl2 xnl2 s2 enl2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
Xtul2 ul2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 m=4
Xsw4l2 tl sb2 ul2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4
Xg2pl2 padp an epl2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Xg2nl2 padn ap enl2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Xrgl2 epl2 enl2 vss sky130_fd_pr__res_high_po w=0.35 l=2.88 m=4

* COMMON-MODE FEEDBACK
Xcfp padp cm vss sky130_fd_pr__res_high_po w=0.35 l=39.23 $ sense at 40 kohm a pad
Xcfn padn cm vss sky130_fd_pr__res_high_po w=0.35 l=39.23
Xcfpc padp cm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ cancels the pole of the sense resistors and the pair gates
Xcfnc padn cm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
Xcfu vdd cm vss sky130_fd_pr__res_high_po w=0.35 l=59.33 $ sensed level a quarter of the way to vdd so the NMOS pair has headroom
Xcrt vdd cref vss sky130_fd_pr__res_high_po w=0.35 l=14.61
Xcrb cref vss vss sky130_fd_pr__res_high_po w=0.35 l=24.2 $ pads about 10 mV below vdd/2 at balance, which centres the loop error from slow_cold to fast_hot
Rcbrk cm cmg sky130_fd_pr__res_generic_m1 w=1 l=0.5 $ a metal link, the only res_generic_m1 of the slice, which the driver bench opens with altermod to measure the loop gain
Xca cmx cmg ct vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um, so its gate loads the sense node lightly and the sense pole stays well above the fixture crossover at ss and -40 C
Xcb cmd cref ct vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcd cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.4 ad=11.14 as=11.14 pd=77.38 ps=77.38 $ loop diode, one fifth of each CMFB share
Xcx cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.4 ad=11.14 as=11.14 pd=77.38 ps=77.38 $ matches the drain voltages of the pair, whose offset otherwise moves the pads about 15 mV at slow_cold
Xct ct vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6 $ six bias cells, range for the top current at slow_cold and fast
Xcrc cmd crx sky130_fd_pr__res_generic_po w=1 l=5.1
Xccc crx vdd sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39 m=16 $ 24 pF with 250 ohm, lag-lead that cuts the loop gain for the light fixture load, drawn as a 4 x 4 array
.ends
