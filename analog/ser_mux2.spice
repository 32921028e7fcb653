.subckt ser_mux2 d0 d1 clk clkb q vdd vss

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

* MUX, D0 WHILE CLK IS HIGH
xsel0_n hold0_xb clk mux vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one inverter load
xsel0_p hold0_xb clkb mux vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.4x the nfet
xsel1_n delay1_xb clkb mux vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as sel0_n
xsel1_p delay1_xb clk mux vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as sel0_p

* OUTPUT
xout_n q mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one latch input and a wire
xout_p q mux vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2x the nfet
.ends
