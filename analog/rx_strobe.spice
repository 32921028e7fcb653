.subckt rx_strobe padp padn t0 t1 t2 iref d0 d1 d2 d3 d4 d5 d6 clk clkb ck2 ck4 vdd vss

* FRONT END
* The boost code is fixed at 4 (b2 high), the middle of the range.
xterm padp padn t0 t1 t2 vss rx_term
xbias iref vbn vdd vss rx_bias
xctle padp padn sp sn vss vss vdd vbn vdd vss ctle

* LIMITER AND DELAY LINE
xlim sp sn sclk sclkb vbn vdd vss strobe_rx
xline sclk clk clkb d0 d1 d2 d3 d4 d5 d6 vdd vss delay_line

* DIVIDERS
xdiv2 clk clkb vss ck2 ck2b vdd vss div2
xdiv4 ck2 ck2b vss ck4 ck4b vdd vss div2

* WIRE LOADS
cwsp sp vss 10f
cwsn sn vss 10f
cwclk sclk vss 5f
cwclkb sclkb vss 10f $ wire plus a stand-in for the delay line input on the other side
cwo clk vss 20f
cwob clkb vss 20f
cwck2 ck2 vss 10f
cwck2b ck2b vss 5f
cwck4 ck4 vss 10f
cwck4b ck4b vss 5f

.ends
