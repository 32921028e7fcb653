.subckt demux4 d ck1 ck2 ck4 q0 q1 q2 q3 vdd vss

* RETIMING LATCH
* The latch is opaque while ck1 is high. The even phase ties ck1 to clk, so its decisions reach
* the ck2 stages after clk falls and clear the hold window at every corner. The odd phase ties ck1
* low, which leaves the latch open, because its decisions already come half a cycle later and the
* ck2 edge after them is the tight one at slow.
* The slicers fire early in the rising clk edge, while plain pass devices would only turn off near
* its top. The ck1 inverter therefore has a strong nfet and the next one a strong pfet, so each
* switches early in its input's edge and the latch closes before a fast slicer's new decision.
xck1_inv_p ck1b ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, low switching point
xck1_inv_n ck1b ck1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, fast ck1b fall
xck1_late_p ck1p ck1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, high switching point
xck1_late_n ck1p ck1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xpass_pd pass_a d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, doubled
xpass_pc pass_x ck1p pass_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pass_pd
xpass_nc pass_x ck1b pass_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xpass_nd pass_b d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pass_nc
xlatch_out_p dd pass_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both ck2 stages
xlatch_out_n dd pass_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as latch_out_p
xkeep_pd keep_a dd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xkeep_pc pass_x ck1b keep_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xkeep_nc pass_x ck1p keep_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xkeep_nd keep_b dd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* CK2 BUFFER
* Four inverters beyond the two that buffer ck2 move the sampling edges about 130 ps later at
* slow_cold. The odd phase needs that for setup there, because a falling bit after a small middle
* decision reaches the rising stage's series pfets late. The even phase leaves the latch after clk
* falls, well clear of the earlier ck2 edge.
xck2_buf1_p ck2_b ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one load on the divider
xck2_buf1_n ck2_b ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as ck2_buf1_p
xck2_delay1_p ck2_d1 ck2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the nfet, equal edges
xck2_delay1_n ck2_d1 ck2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one gate load
xck2_delay2_p ck2_d2 ck2_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the nfet, equal edges
xck2_delay2_n ck2_d2 ck2_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one gate load
xck2_delay3_p ck2_d3 ck2_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the nfet, equal edges
xck2_delay3_n ck2_d3 ck2_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one gate load
xck2_delay4_p ck2_d4 ck2_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the nfet, equal edges
xck2_delay4_n ck2_d4 ck2_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one gate load
xck2_buf2_p ck2_l ck2_d4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives twelve clocked gates
xck2_buf2_n ck2_l ck2_d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as ck2_buf2_p

* SPLIT ON BOTH CK2 EDGES
xfirst_p1 first_a dd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xfirst_p2 first_x ck2_l first_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xfirst_n1 first_x dd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xfirst_p3 first_y ck2_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xfirst_n2 first_y first_x first_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xfirst_n3 first_b ck2_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xfirst_p4 first_n first_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xfirst_n4 first_n ck2_l first_c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xfirst_n5 first_c first_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xsecond_p1 second_x dd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xsecond_n1 second_x ck2_l second_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xsecond_n2 second_a dd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xsecond_n3 second_y ck2_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xsecond_p2 second_b ck2_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xsecond_p3 second_y second_x second_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xsecond_n4 second_n second_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xsecond_p4 second_c second_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xsecond_p5 second_n ck2_l second_c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges

* PAIR ALIGNMENT
* The rising-edge bit is moved to the falling edge, so both bits of a pair change together,
* a nanosecond away from every ck4 edge (ck4 toggles on ck2 rising edges).
xalign_p1 align_x first_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xalign_n1 align_x ck2_l align_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xalign_n2 align_a first_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xalign_n3 align_y ck2_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xalign_p2 align_b ck2_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xalign_p3 align_y align_x align_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xalign_n4 align align_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xalign_p4 align_c align_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xalign_p5 align ck2_l align_c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xsecond_true_p second_t second_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, one gate load
xsecond_true_n second_t second_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* CK4 BUFFER
* Stage 2 has a nanosecond of setup and hold, so a local buffer delay costs nothing.
xck4_buf1_p ck4_b ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one load on the divider
xck4_buf1_n ck4_b ck4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as ck4_buf1_p
xck4_buf2_p ck4_l ck4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eighteen clocked gates
xck4_buf2_n ck4_l ck4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as ck4_buf2_p

* OLDER PAIR ON CK4 FALLING
xhold0_p1 hold0_x align vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xhold0_n1 hold0_x ck4_l hold0_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xhold0_n2 hold0_a align vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xhold0_n3 hold0_y ck4_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xhold0_p2 hold0_b ck4_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xhold0_p3 hold0_y hold0_x hold0_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xhold0_n4 hold0_n hold0_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xhold0_p4 hold0_c hold0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xhold0_p5 hold0_n ck4_l hold0_c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xhold0_true_p hold0 hold0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, one gate load
xhold0_true_n hold0 hold0_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xhold1_p1 hold1_x second_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xhold1_n1 hold1_x ck4_l hold1_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xhold1_n2 hold1_a second_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xhold1_n3 hold1_y ck4_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xhold1_p2 hold1_b ck4_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xhold1_p3 hold1_y hold1_x hold1_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xhold1_n4 hold1 hold1_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xhold1_p4 hold1_c hold1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xhold1_p5 hold1 ck4_l hold1_c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges

* WORD ON CK4 RISING
xout0_p1 out0_a hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout0_p2 out0_x ck4_l out0_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout0_n1 out0_x hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout0_p3 out0_y ck4_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout0_n2 out0_y out0_x out0_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout0_n3 out0_b ck4_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout0_p4 out0_n out0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout0_n4 out0_n ck4_l out0_c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout0_n5 out0_c out0_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout1_p1 out1_a hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout1_p2 out1_x ck4_l out1_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout1_n1 out1_x hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout1_p3 out1_y ck4_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout1_n2 out1_y out1_x out1_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout1_n3 out1_b ck4_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout1_p4 out1_n out1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout1_n4 out1_n ck4_l out1_c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout1_n5 out1_c out1_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout2_p1 out2_a align vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout2_p2 out2_x ck4_l out2_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout2_n1 out2_x align vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout2_p3 out2_y ck4_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout2_n2 out2_y out2_x out2_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout2_n3 out2_b ck4_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout2_p4 out2_n out2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout2_n4 out2_n ck4_l out2_c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout2_n5 out2_c out2_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout3_p1 out3_a second_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout3_p2 out3_x ck4_l out3_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout3_n1 out3_x second_t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout3_p3 out3_y ck4_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout3_n2 out3_y out3_x out3_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout3_n3 out3_b ck4_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout3_p4 out3_n out3_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc, 1.7x the nfets for equal edges
xout3_n4 out3_n ck4_l out3_c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load
xout3_n5 out3_c out3_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tspc, small load

* OUTPUT DRIVERS
xdrive0_p q0 out0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static drive for the 250 MHz load
xdrive0_n q0 out0_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the pfet
xdrive1_p q1 out1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static drive for the 250 MHz load
xdrive1_n q1 out1_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the pfet
xdrive2_p q2 out2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static drive for the 250 MHz load
xdrive2_n q2 out2_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the pfet
xdrive3_p q3 out3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static drive for the 250 MHz load
xdrive3_n q3 out3_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the pfet
.ends
