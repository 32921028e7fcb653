.subckt rx_front padp padn t0 t1 t2 b0 b1 b2 iref outp outn vdd vss

xterm padp padn t0 t1 t2 vss rx_term
xbias iref vbn vdd vss rx_bias
xctle padp padn outp outn b0 b1 b2 vbn vdd vss ctle

* WIRE LOADS
cwpadp padp vss 10f $ pad to termination and level shift
cwpadn padn vss 10f
cwvbn vbn vss 5f
cwoutp outp vss 10f $ local route only, the slicer branch is loaded by the level above
cwoutn outn vss 10f

.ends
