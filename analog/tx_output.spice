.subckt tx_output ip0 in0 ip1 in1 ip2 in2 s0 s1 s2 iref padp padn vdd vss

* PREDRIVER UNITS
Xpre0 ip0 in0 m0p m0n vbn vdd vss predriver
Xpre1 ip1 in1 m1p m1n vbn vdd vss predriver
Xpre2 ip2 in2 lp ln vbn vdd vss predriver

* BRIDGE AND BIAS
Xdriver m0p m0n m1p m1n lp ln s0 s1 s2 padp padn vbn vbp vdd vss tx_driver
Xbias iref vbn vbp vdd vss tx_bias

* WIRE LOADS
Cm0p m0p vss 8f
Cm0n m0n vss 8f
Cm1p m1p vss 8f
Cm1n m1n vss 8f
Clp lp vss 8f
Cln ln vss 8f
Cvbn vbn vss 20f
Cvbp vbp vss 10f
.ends
