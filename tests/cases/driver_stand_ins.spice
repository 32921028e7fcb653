* KIT DEVICES
* Only the inner element names matter here, because the deck reads and alters them by name.
.model stand_in_nmos nmos level=1 vto=0.5 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
msky130_fd_pr__nfet_01v8 d g s b stand_in_nmos w={w * 1u} l={l * 1u}
.ends
.subckt sky130_fd_pr__res_generic_po r0 r1 w=1 l=1
rsky130_fd_pr__res_generic_po r0 r1 {rsquare * l / w}
.ends

* PREDRIVER
.subckt predriver inp inn outp outn vbn vdd vss
eoutp outp vss inp vss 1
eoutn outn vss inn vss 1
.ends

* BIAS
.subckt tx_bias iref vbn vbp vdd vss
rref iref vss 5k
rvbn vbn vss 10k
rvbp vbp vdd 10k
.ends

* DRIVER
.subckt tx_driver m0p m0n m1p m1n lp ln s0 s1 s2 padp padn vbn vbp vdd vss

* DATA
bdatap vss padp i = {gdm / 2} * (v(m0p,m0n) + v(m1p,m1n) + v(lp,ln))
bdatan padn vss i = {gdm / 2} * (v(m0p,m0n) + v(m1p,m1n) + v(lp,ln))

* OUTPUT
bmid mid vss v = v(vdd,vss) / 2
rop padp mid {rout}
ron padn mid {rout}
cop padp vss {cpad}
con padn vss {cpad}

* DIFFERENTIAL ADMITTANCE
* gdiff across the pads, gcode more at codes 4 to 7, and glevel times the square of the pad voltage, whose
* conductance rises with the level. The RC and RL branches give a conductance that rises and falls with
* frequency.
bgdiff padp padn i = ({gdiff} + {gcode} * v(s2,vss) / v(vdd,vss)) * v(padp,padn) + {glevel} * v(padp,padn) * v(padp,padn)
rcx padp cx {rcx}
ccx cx padn {ccx}
rlx padp lx {rlx}
llx lx padn {llx}

* COMMON-MODE LOOP
* Both pads sink current as cmg rises, so the loop inverts. Slew code 7 scales the transconductance by
* code_gain.
bcmp padp vss i = {gm / 2} * (1 + ({code_gain} - 1) * v(s2,vss) / v(vdd,vss)) * v(cmg,mid)
bcmn padn vss i = {gm / 2} * (1 + ({code_gain} - 1) * v(s2,vss) / v(vdd,vss)) * v(cmg,mid)
rsp padp cm {rsense}
rsn padn cm {rsense}
csense cm vss {csense}
Xcbrk cm cmg sky130_fd_pr__res_generic_po w=1 l=1
cgate cmg vss {cgate}

* TAIL DEVICES
* The deck sums the drain currents of these by name for the Gm2 share, so they only need to conduct.
Xtspm00 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2pm00 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxpm00 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3pm00 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtsnm00 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2nm00 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxnm00 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3nm00 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtspm01 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2pm01 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxpm01 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3pm01 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtsnm01 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2nm01 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxnm01 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3nm01 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtspm02 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2pm02 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxpm02 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3pm02 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtsnm02 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2nm02 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxnm02 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3nm02 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtbm0 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtspm10 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2pm10 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxpm10 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3pm10 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtsnm10 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2nm10 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxnm10 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3nm10 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtspm11 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2pm11 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxpm11 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3pm11 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtsnm11 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2nm11 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxnm11 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3nm11 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtspm12 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2pm12 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxpm12 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3pm12 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtsnm12 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2nm12 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxnm12 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3nm12 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtbm1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtspl0 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2pl0 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxpl0 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3pl0 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtsnl0 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2nl0 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxnl0 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3nl0 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtspl1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2pl1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxpl1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3pl1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtsnl1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2nl1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxnl1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3nl1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtspl2 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2pl2 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxpl2 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3pl2 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtsnl2 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw2nl2 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtxnl2 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xsw3nl2 vdd vdd vss vss sky130_fd_pr__nfet_01v8
Xtbl vdd vdd vss vss sky130_fd_pr__nfet_01v8
.ends
