.subckt rx_strobe padp padn t0 t1 t2 iref d0 d1 d2 d3 d4 d5 d6 clk clkb ck2 ck4 dc0 dc1 dc2 dc3 dhi
+ vdd vss

* FRONT END
* The boost code is fixed at 4 (b2 high), the middle of the range.
xterm padp padn t0 t1 t2 vss rx_term
xbias iref vbn vdd vss rx_bias
xctle padp padn sp sn vss vss vdd vbn vdd vss ctle

* LIMITER AND DUTY TRIM
* Code 8 is the power-up code and sits half a step above the middle of the range.
xlim sp sn sclk sclkb corrp corrn vdd vss strobe_rx
xtrim corrp corrn dc0 dc1 dc2 dc3 vbn vdd vss duty_trim

* DELAY LINE
xline sclk clk clkb d0 d1 d2 d3 d4 d5 d6 vdd vss delay_line

* DIVIDERS
xdiv2 clk clkb vss ck2 ck2b vdd vss div2
xdiv4 ck2 ck2b vss ck4 ck4b vdd vss div2

* DUTY COMPARATOR
* dhi is valid 16 ns after a code change. The change reaches clk 2 to 3.5 ns later through the delay
* line, the duty settles to 1 ps in about 4 ns more, and the next whole window and its decision take
* up to 7 ns.
xsense clk clkb ck2 ck4 ck4b vbn dhi vdd vss duty_sense

* WIRE LOADS
cwsp sp vss 10f
cwsn sn vss 10f
cwcorrp corrp vss 2f
cwcorrn corrn vss 2f
cwclk sclk vss 5f
cwclkb sclkb vss 10f $ wire plus a stand-in for the delay line input on the other side
cwo clk vss 20f
cwob clkb vss 20f
cwck2 ck2 vss 10f
cwck2b ck2b vss 5f
cwck4 ck4 vss 10f
cwck4b ck4b vss 5f
cwdhi dhi vss 5f

.ends
