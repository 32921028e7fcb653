.subckt ser_final d0 d1 clk clkb qp qn vdd vss

* INPUT LATCHES
* Both inputs are caught on the rising clk edge. d1 then passes a second latch that
* holds it through the low phase, when the mux shows it.
xhold0_in_n d0 clkb hold0_x vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ input gate
xhold0_in_p d0 clk hold0_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.4x the nfet
xhold0_inv_n hold0_xb hold0_x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives a mux gate
xhold0_inv_p hold0_xb hold0_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 4x, the mux node rises as fast as it falls
xhold0_ret_n hold0_xf hold0_xb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the feedback and the next latch
xhold0_ret_p hold0_xf hold0_xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as inv_p
xhold0_fb_n hold0_xf clk hold0_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, minimum
xhold0_fb_p hold0_xf clkb hold0_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, minimum

xhold1_in_n d1 clkb hold1_x vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as hold0_in_n
xhold1_in_p d1 clk hold1_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as hold0_in_p
xhold1_inv_n hold1_xb hold1_x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as hold0_inv_n
xhold1_inv_p hold1_xb hold1_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as hold0_inv_p
xhold1_ret_n hold1_xf hold1_xb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as hold0_ret_n
xhold1_ret_p hold1_xf hold1_xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as hold0_ret_p
xhold1_fb_n hold1_xf clk hold1_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as hold0_fb_n
xhold1_fb_p hold1_xf clkb hold1_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as hold0_fb_p

xdelay1_in_n hold1_xf clk delay1_x vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as hold0_in_n
xdelay1_in_p hold1_xf clkb delay1_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as hold0_in_p
xdelay1_inv_n delay1_xb delay1_x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as hold0_inv_n
xdelay1_inv_p delay1_xb delay1_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as hold0_inv_p
xdelay1_ret_n delay1_xf delay1_xb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as hold0_ret_n
xdelay1_ret_p delay1_xf delay1_xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as hold0_ret_p
xdelay1_fb_n delay1_xf clkb delay1_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as hold0_fb_n
xdelay1_fb_p delay1_xf clk delay1_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as hold0_fb_p

* MUXES, D0 WHILE CLK IS HIGH
* The true side takes the latch nodes of one polarity and the complement side the other,
* so the two paths to qp and qn are alike.
xselp0_n hold0_xb clk muxp vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one small inverter load
xselp0_p hold0_xb clkb muxp vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 1.5x the nfet
xselp1_n delay1_xb clkb muxp vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as selp0_n
xselp1_p delay1_xb clk muxp vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as selp0_p
xseln0_n hold0_xf clk muxn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as selp0_n
xseln0_p hold0_xf clkb muxn vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as selp0_p
xseln1_n delay1_xf clkb muxn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as selp0_n
xseln1_p delay1_xf clk muxn vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as selp0_p

* PRE-DRIVERS
* Three inverters follow the mux, so every edge from a latch node to an output passes two
* nfet and two pfet transitions and the qp/qn skew does not swing with temperature.
xbuf_pn bufp muxp vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ light load on the mux node
xbuf_pp bufp muxp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 2x the nfet
xbuf_nn bufn muxn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as buf_pn
xbuf_np bufn muxn vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as buf_pp
xpre_pn prep bufp vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ fan-out of four to the output stage
xpre_pp prep bufp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2.3x the nfet
xpre_nn pren bufn vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as pre_pn
xpre_np pren bufn vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as pre_pp
xcross_pn prep pren vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ coupling pulls qp and qn edges together
xcross_pp prep pren vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ as cross_pn
xcross_nn pren prep vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as cross_pn
xcross_np pren prep vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ as cross_pn

* OUTPUTS
xout_pn qp prep vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives up to three predriver units
xout_pp qp prep vdd vdd sky130_fd_pr__pfet_01v8 w=21.5 l=0.15 ad=6.235 as=6.235 pd=43.58 ps=43.58 $ 2.7x, qp and qn cross together from slow to fast
xout_nn qn pren vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as out_pn
xout_np qn pren vdd vdd sky130_fd_pr__pfet_01v8 w=21.5 l=0.15 ad=6.235 as=6.235 pd=43.58 ps=43.58 $ as out_pp
xtie_pn qp qn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ output coupling, keeps qp and qn in step
xtie_pp qp qn vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=0.15 ad=3.741 as=3.741 pd=26.38 ps=26.38 $ as tie_pn
xtie_nn qn qp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as tie_pn
xtie_np qn qp vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=0.15 ad=3.741 as=3.741 pd=26.38 ps=26.38 $ as tie_pn
.ends
