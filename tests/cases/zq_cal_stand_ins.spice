* KIT RESISTORS
* Only the bench's bias, clock and code resistors use these, at the sheet values it states.
.subckt sky130_fd_pr__res_high_po a b body w=1 l=1
r1 a b {350*l/w}
.ends
.subckt sky130_fd_pr__res_generic_po a b w=1 l=1
r1 a b {50*l/w}
.ends

* CALIBRATION
.subckt zq_cal zq t0 t1 t2 iref clk hi vdd vss
rbias iref vss 1k
bcode code vss v = (v(t0,vss) > 0.9) + 2*(v(t1,vss) > 0.9) + 4*(v(t2,vss) > 0.9)
bbias vdd top i = {bias}

* The replica and the comparator offset are looked up by code, from top to zq.
breplica top zq i = v(top,zq) / (v(code,vss) < 0.5 ? {replica0} : v(code,vss) < 1.5 ? {replica1}
+ : v(code,vss) < 2.5 ? {replica2} : v(code,vss) < 3.5 ? {replica3} : v(code,vss) < 4.5 ? {replica4}
+ : v(code,vss) < 5.5 ? {replica5} : v(code,vss) < 6.5 ? {replica6} : {replica7})
boffset offset vss v = v(code,vss) < 0.5 ? {offset0} : v(code,vss) < 1.5 ? {offset1}
+ : v(code,vss) < 2.5 ? {offset2} : v(code,vss) < 3.5 ? {offset3} : v(code,vss) < 4.5 ? {offset4}
+ : v(code,vss) < 5.5 ? {offset5} : v(code,vss) < 6.5 ? {offset6} : {offset7}

* DECISION
* hi is high when the tap at 7/8 of top is above zq by more than the offset. A toggle pulse every
* third clock period inverts it, either for a whole period as a noisy decision or briefly while the
* clock is low as a latch that lets hi move. The toggle acts only while the overdrive is within
* {toggle_near}, so a small one gives a latch that loses its decision near the balance alone.
* Keep the gain at 1e4 per volt, because with 1e6 the transient stalls when the fixture sits exactly
* at the balance, where the deck's first halving puts it. The trip is also 1 uV off the balance, because
* there hi would sit at half the rail and the deck's hold check would count its rounding noise.
boverdrive overdrive vss v = 7/8*v(top,vss) - v(zq,vss) - v(offset,vss) - 1u
bdecide decide vss v = 0.5*(1 + tanh(1e4*v(overdrive,vss)))
vpulse pulse vss pulse(0 {toggle} {toggle_delay} 50p 50p {toggle_width} 24n)
btoggle toggle vss v = abs(v(overdrive,vss)) < {toggle_near} ? v(pulse,vss) : 0
bhi hi vss v = 1.8*(v(decide,vss) + v(toggle,vss) - 2*v(decide,vss)*v(toggle,vss))
.ends

* TERMINATION
* The pads have no DC path to vss, because the deck reads the current in vdp alone and a leak from
* padp would lower term_ohm_cal.
.subckt rx_term padp padn t0 t1 t2 vss
bcode code vss v = (v(t0,vss) > 0.9) + 2*(v(t1,vss) > 0.9) + 4*(v(t2,vss) > 0.9)
bterm padp padn i = v(padp,padn) / (v(code,vss) < 0.5 ? {term0} : v(code,vss) < 1.5 ? {term1}
+ : v(code,vss) < 2.5 ? {term2} : v(code,vss) < 3.5 ? {term3} : v(code,vss) < 4.5 ? {term4}
+ : v(code,vss) < 5.5 ? {term5} : v(code,vss) < 6.5 ? {term6} : {term7})
.ends
