* KIT DEVICES
* The deck includes the real tx_bias, so its devices are square-law stand-ins here. The stand-in driver
* ignores the bias, which only has to find an operating point.
.model stand_in_nmos nmos level=1 vto=0.5 kp=100u
.model stand_in_pmos pmos level=1 vto=-0.5 kp=40u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_in_nmos w={w * 1u} l={l * 1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_in_pmos w={w * 1u} l={l * 1u}
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 {325 * l / w}
.ends

* DRIVER
* The gate pairs pick one of four levels from the table of the slew code: lev<code><symbol> volts across
* the pads, symbol 2 * msb + lsb. Both MSB pairs count half of the MSB, so a deck that drives them apart
* reads a level between two of the table's. The pads sit at vcm plus and minus half the level, behind a
* first-order lag of tau, and ideal sources hold them whatever the bench loads them with.
.subckt tx_driver m0p m0n m1p m1n lp ln s0 s1 s2 padp padn vbn vbp vdd vss
bcode code vss v = (v(s0,vss) > 0.9) + 2 * (v(s1,vss) > 0.9) + 4 * (v(s2,vss) > 0.9)
bm0 bm0 vss v = 0.5 * (1 + tanh(50 * v(m0p,m0n)))
bm1 bm1 vss v = 0.5 * (1 + tanh(50 * v(m1p,m1n)))
bl bl vss v = 0.5 * (1 + tanh(50 * v(lp,ln)))
bl0 l0 vss v = v(code,vss) < 0.5 ? {lev00} : v(code,vss) < 1.5 ? {lev10} : v(code,vss) < 2.5 ? {lev20}
+ : v(code,vss) < 3.5 ? {lev30} : v(code,vss) < 4.5 ? {lev40} : v(code,vss) < 5.5 ? {lev50}
+ : v(code,vss) < 6.5 ? {lev60} : {lev70}
bl1 l1 vss v = v(code,vss) < 0.5 ? {lev01} : v(code,vss) < 1.5 ? {lev11} : v(code,vss) < 2.5 ? {lev21}
+ : v(code,vss) < 3.5 ? {lev31} : v(code,vss) < 4.5 ? {lev41} : v(code,vss) < 5.5 ? {lev51}
+ : v(code,vss) < 6.5 ? {lev61} : {lev71}
bl2 l2 vss v = v(code,vss) < 0.5 ? {lev02} : v(code,vss) < 1.5 ? {lev12} : v(code,vss) < 2.5 ? {lev22}
+ : v(code,vss) < 3.5 ? {lev32} : v(code,vss) < 4.5 ? {lev42} : v(code,vss) < 5.5 ? {lev52}
+ : v(code,vss) < 6.5 ? {lev62} : {lev72}
bl3 l3 vss v = v(code,vss) < 0.5 ? {lev03} : v(code,vss) < 1.5 ? {lev13} : v(code,vss) < 2.5 ? {lev23}
+ : v(code,vss) < 3.5 ? {lev33} : v(code,vss) < 4.5 ? {lev43} : v(code,vss) < 5.5 ? {lev53}
+ : v(code,vss) < 6.5 ? {lev63} : {lev73}
btarget target vss v = (1 - (v(bm0,vss) + v(bm1,vss)) / 2) * (1 - v(bl,vss)) * v(l0,vss)
+ + (1 - (v(bm0,vss) + v(bm1,vss)) / 2) * v(bl,vss) * v(l1,vss)
+ + (v(bm0,vss) + v(bm1,vss)) / 2 * (1 - v(bl,vss)) * v(l2,vss)
+ + (v(bm0,vss) + v(bm1,vss)) / 2 * v(bl,vss) * v(l3,vss)
rtau target lag 1k
ctau lag vss {tau / 1000}

* MEMORY
* A slow copy of the level, tmem behind it, adds gmem of itself, so a level read after a high symbol
* differs from the same level read after a low one while it hardly moves within a symbol.
bcopy copy vss v = v(lag,vss)
rmem copy slow 1k
cmem slow vss {tmem / 1000}

* ABORT
* At code abort_code the source turns to the square root of -1 from abort_at on, and ngspice ends the
* transient there with the run's exit status still 0.
babort abort vss v = abs(v(code,vss) - {abort_code}) < 0.5 ? (time > {abort_at} ? sqrt(-1) : 0) : 0

* RIPPLE
* A cosine of the given amplitude and period on the level. With the period of a symbol it is at its
* peak at every symbol's end, so it moves each level but not its visits apart.
bripple ripple vss v = {ripple} * cos(2 * pi * time / {period})

bpadp padp vss v = {vcm} + (v(lag,vss) + {gmem} * v(slow,vss) + v(ripple,vss) + v(abort,vss)) / 2
bpadn padn vss v = {vcm} - (v(lag,vss) + {gmem} * v(slow,vss) + v(ripple,vss) + v(abort,vss)) / 2
.ends
