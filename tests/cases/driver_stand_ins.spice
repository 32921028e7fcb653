* KIT DEVICES
* The deck opens the CMFB link through its model, so the link keeps the kit's model name.
.model stand_in_nmos nmos level=1 vto=0.5 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
msky130_fd_pr__nfet_01v8 d g s b stand_in_nmos w={w * 1u} l={l * 1u}
.ends
.model sky130_fd_pr__res_generic_m1 r rsh={rsquare}

* PREDRIVER
.subckt predriver inp inn outp outn vbn vdd vss
eoutp outp vss inp vss 1
eoutn outn vss inn vss 1
.ends

* BIAS
.subckt tx_bias iref vbn vbp vdd vss
rref iref vss 5k
rvbt vdd vbn 8k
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
Rcbrk cm cmg sky130_fd_pr__res_generic_m1 w=1 l=1
cgate cmg vss {cgate}

* GM2 SWITCHES AND BOTTOM TAILS
* At vbn = 1 V each tail cell sinks 12.5 uA, and a switch whose code bit is set passes its tail's whole
* current, so the Gm2 share at code c is c / (c + 10). The CMFB tail and the capacitor switch must be
* left out of the sums.
Xtb vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xts0 d0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xsw0 vdd s0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xts1 d1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
Xsw1 vdd s1 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
Xts2 d2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4
Xsw2 vdd s2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4
Xct ct vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
rct vdd ct 1k
Xswg kg s0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
rkg vdd kg 10k
.ends
