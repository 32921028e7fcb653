* KIT RESISTORS
.subckt sky130_fd_pr__res_generic_po r0 r1 w=1 l=1
r r0 r1 {48.2*l/w}
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r r0 r1 {325*l/w}
.ends

* FRONT END
* A linear CTLE of gain {gain} around a 1.25 V common mode.
.subckt rx_front padp padn t0 t1 t2 b0 b1 b2 iref outp outn vdd vss
bp drive_p vss v = 1.25 + {gain}*v(padp,padn)/2
bn drive_n vss v = 1.25 - {gain}*v(padp,padn)/2
rp drive_p outp 100
rn drive_n outn 100
rload_p padp vss 10k
rload_n padn vss 10k
.ends

* THRESHOLD DAC
* refp - refn is {step} a code from code 32, with no settling.
.subckt thr_dac c0 c1 c2 c3 c4 c5 refp refn vdd vss
bcode code vss v = (v(c0,vss) + 2*v(c1,vss) + 4*v(c2,vss) + 8*v(c3,vss) + 16*v(c4,vss) + 32*v(c5,vss))
+ / v(vdd,vss)
bp refp vss v = 1.25 + {step}*(v(code,vss) - 32)/2
bn refn vss v = 1.25 - {step}*(v(code,vss) - 32)/2
.ends

* SLICER
* Decides 1 when (inp - inn) - (refp - refn) exceeds {offset}, at the rising clock edge, and holds it
* for a clock period in a master and slave pair of sampled capacitors. With {stuck} at 1 it never
* decides 1.
.subckt slicer inp inn refp refn clk q qb vdd vss
bdecide decide vss v = (1 - {stuck})*1.8*(0.5 + 0.5*tanh(1e6*(v(inp,inn) - v(refp,refn) - {offset})))
bclock high vss v = 0.5 + 0.5*tanh(20*(v(clk,vss) - 0.9))
bmaster vss master i = (v(decide,vss) - v(master,vss))*(1m*(1 - v(high,vss)) + 1p)
cmaster master vss 10f
bslave vss q i = (v(master,vss) - v(q,vss))*(1m*v(high,vss) + 1p)
cslave q vss 10f
bbar qb vss v = 1.8 - v(q,vss)
.ends

* DECODER
.subckt therm_dec t0 t1 t2 msb lsb vdd vss
rmsb msb vss 10k
rlsb lsb vss 10k
.ends
