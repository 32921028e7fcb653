.subckt duty_sense clk clkb ck2 ck4 ck4b vbn dhi vdd vss

* INTEGRATOR
* The tail runs into the clock pair all the time and ck4 switches the pair's drains from vdd onto a
* and b for exactly two strobe periods, because both ends of the window are ck4 and ck4b crossings
* that follow a rising ck2 edge. Switching at the drains keeps s where it is, so no charge moves
* between s and a at the ends of the window.
xtail s vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ about 90 uA from the 100 uA bias diode
xsteera ua clkp s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts while clkp is high
xsteerb ub clkx s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as steera
xwina a ck4 ua vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ window switch
xwinb b ck4 ub vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wina
xdumpa vdd ck4b ua vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wina, takes the current outside the window
xdumpb vdd ck4b ub vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wina
xca a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, falls about 0.3 V in a window
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as ca

* CLK SPLITTER
* The pair compares clk with its own complement, not with clkb, so the delay line's own error
* between clk and clkb stays out of the decision. Two inverters make clkp and a pass gate and one
* inverter make clkx, so the two cross near mid-supply on both edges. A crossing far from mid-supply
* pulls s down on one edge only and costs the side that turns on about 20 mV. Keepers across clkp
* and clkx were left out, because with them the strobe deck's transient operating point fails.
xs1n cm clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p cm clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5x the nfet, equal edges
xs2n clkp cm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one steering gate
xs2p clkp cm vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.088 as=1.088 pd=8.08 ps=8.08 $ as s1p
xtgn ct vdd clk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, sized so that the trip is nearest 0 ps at typical behind the delay line's output stage
xtgp ct vss clk vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as tgn
xs3n clkx ct vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as s2n
xs3p clkx ct vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.088 as=1.088 pd=8.08 ps=8.08 $ as s1p

* CLKB LOAD
* clkb carries gates that match the splitter's on clk, so the two slicer clocks stay evenly loaded.
xdn ckby clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ s1n and tgn
xdp ckby clkb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ s1p and tgp

* LOCAL CLOCKS
* ck4 and ck4b see the same load, two switch gates and one inverter each, because any difference
* between their edges shortens or stretches the window on the clk side.
xkan k4n ck4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkap k4n ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkbn k4p ck4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkbp k4p ck4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcan cklo clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap cklo clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbn ckbx clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load that matches cklo's inverter on clk
xcbp ckbx clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cbn

* RESET
* Both nodes return to vdd in the second half of ck4 low, after the latch has decided, and the
* reset ends at the rising ck2 edge, a divider delay before the next window.
xra1 a k4p ra vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, a and b are back within a millivolt of vdd in the half period
xra2 ra ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrb1 b k4p rb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrb2 rb ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* COMPARATOR
* StrongARM that decides in the first clk low half after ck4 falls, while ck2 is still high, and
* precharges before the reset of a and b ends. Its precharge kicks the side that lost by about 20 mV
* through the input pair's gate overlap, so a later precharge would hold the last decision. ck2 rises
* a divider delay before ck4 at the end of the reset, and clk is high then, so cklo keeps the latch
* from deciding again on the reset nodes. The input pair is large for offset, because a picosecond
* of duty error is only about 1.5 mV between a and b.
xct x k4n xt vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, three in series
xct2 xt ck2 xu vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ct
xct3 xu cklo vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ct
xina da a x vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long and wide for offset
xinb db b x vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as ina
xlna oa ob da vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regenerates well inside the clk low half
xlnb ob oa db vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as lna
xlpa oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as lna
xlpb ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as lna
xpoa1 oa k4n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoa2 oa ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpob1 ob k4n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpob2 ob ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpda1 da k4n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpda2 da ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb1 db k4n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb2 db ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoa3 oa cklo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpob3 ob cklo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpda3 da cklo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb3 db cklo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLDING LATCH
* ob falls when b is above a, that is when clk was high longer than low.
xsp1 q ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1 q ob sm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2 sm qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp1 qb oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn1 qb oa rm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn2 rm q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT
xon dhi qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop dhi qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
