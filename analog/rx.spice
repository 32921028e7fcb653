.subckt rx padp padn strobep stroben t0 t1 t2 b0 b1 b2 iref irefs d0 d1 d2 d3 d4 d5 d6
+ k0c0 k0c1 k0c2 k0c3 k0c4 k0c5 k1c0 k1c1 k1c2 k1c3 k1c4 k1c5 k2c0 k2c1 k2c2 k2c3 k2c4 k2c5
+ k3c0 k3c1 k3c2 k3c3 k3c4 k3c5 k4c0 k4c1 k4c2 k4c3 k4c4 k4c5 k5c0 k5c1 k5c2 k5c3 k5c4 k5c5
+ slicep slicen clk clkb ck2 ck4 dc0 dc1 dc2 dc3 dhi
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdds vss

* DATA FRONT END
* Wire loads are about 0.2 fF/um on M2: 100 um from the CTLE to the six slicers, 80 um of strobe clock.
xfront padp padn t0 t1 t2 b0 b1 b2 iref slicep slicen vdd vss rx_front
cwsp slicep vss 20f
cwsn slicen vss 20f

* DECISION
xdecide slicep slicen clk clkb ck2 ck4
+ k0c0 k0c1 k0c2 k0c3 k0c4 k0c5 k1c0 k1c1 k1c2 k1c3 k1c4 k1c5 k2c0 k2c1 k2c2 k2c3 k2c4 k2c5
+ k3c0 k3c1 k3c2 k3c3 k3c4 k3c5 k4c0 k4c1 k4c2 k4c3 k4c4 k4c5 k5c0 k5c1 k5c2 k5c3 k5c4 k5c5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss rx_decision

* STROBE PATH
xstrobe strobep stroben t0 t1 t2 irefs d0 d1 d2 d3 d4 d5 d6 clk clkb ck2 ck4
+ dc0 dc1 dc2 dc3 dhi vdds vss rx_strobe
cwck clk vss 16f
cwckb clkb vss 16f
cwck2 ck2 vss 8f
cwck4 ck4 vss 8f
.ends

