.subckt strobe_rx inp inn clk clkb corrp corrn vdd vss

* TAIL BIAS
* The tails mirror a replica that sinks (VDD - Vgs)/R through the load resistor's own type, so the
* gain stages' swing follows the supply and not the resistor corner.
xrr vdd vbr vss sky130_fd_pr__res_high_po w=0.69 l=22.3 $ 10.5 kohm, 100 uA at typical
xmr vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ half of a tail
xcr vbr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, keeps tail kickback off the replica

* FIRST GAIN STAGE
xm1p a1n inp s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, the CTLE drives it through about 1.5 kohm
xm1n a1p inn s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as m1p
xr1p a1p vdd vss sky130_fd_pr__res_high_po w=0.69 l=6.21 $ 3 kohm, 0.6 V of full swing
xr1n a1n vdd vss sky130_fd_pr__res_high_po w=0.69 l=6.21 $ as r1p
xt1 s1 vbr vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=19.74 ps=26.32 $ 6 replica fingers, 200 uA

* SECOND GAIN STAGE
xm2p a2n a1p s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as m1p
xm2n a2p a1n s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as m1p
xr2p a2p vdd vss sky130_fd_pr__res_high_po w=0.69 l=6.21 $ as r1p
xr2n a2n vdd vss sky130_fd_pr__res_high_po w=0.69 l=6.21 $ as r1p
xt2 s2 vbr vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=19.74 ps=26.32 $ as t1

* AC COUPLING
* Each inverter is held at its own trip point by a feedback resistor and sees the amplifier output
* through a capacitor, so the duty cycle does not depend on how the trip point moves with the corner.
* The duty trim sinks its currents from corrp and corrn, and they offset each input from its trip point.
xccp a2p corrp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against about 12 fF of gate
xccn a2n corrn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as ccp
xrfp corrp bp vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20 kohm, high-pass corner well below 1 GHz, settles in a few ns; 10 kohm loads bp too much at ss and -40 C
xrfn corrn bn vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ as rfp

* SELF-BIASED INVERTERS
xi1np bp corrp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain near 10 at its trip point, wide enough to drive the squaring pair at ss and 1.71 V
xi1pp bp corrp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the nfet
xi1nn bn corrn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as i1np
xi1pn bn corrn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as i1pp

* SQUARING
xi2np cp bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as i1np
xi2pp cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as i1pp
xi2nn cn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as i1np
xi2pn cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as i1pp
xkn1 cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the squaring inverters overpower it at ss and -40 C
xkp1 cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as kn1
xkn2 cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as kn1
xkp2 cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as kn1

* OUTPUT DRIVERS
xonp clk cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the delay line input and wire
xopp clk cn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x the nfet, equal edges into the line
xonn clkb cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as onp
xopn clkb cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as opp

.ends
