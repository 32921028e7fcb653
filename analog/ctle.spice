.subckt ctle inp inn outp outn b0 b1 b2 vbn vdd vss

* LEVEL SHIFT
* The divider lifts the gates to a quarter of the way from the pads to vdd (1.05 V at slow_cold) for
* 2.5 dB of flat loss. Its capacitor is matched to the shunt arm at the low codes. At the high codes the
* gates load it more and it loses up to 1 dB at 1 GHz, which the boost figures already contain.
xr1p inp gp vss sky130_fd_pr__res_high_po w=0.35 l=4.05 $ 5 kohm series arm
xr2p gp vdd vss sky130_fd_pr__res_high_po w=0.35 l=14.09 $ 15 kohm, the pads see 20 kohm a side
xc1p inp gp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF, three times the shunt arm
xc2p gp vss sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 $ 15 fF on top of about 65 fF of gate and resistor
xr1n inn gn vss sky130_fd_pr__res_high_po w=0.35 l=4.05
xr2n gn vdd vss sky130_fd_pr__res_high_po w=0.35 l=14.09
xc1n inn gn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n gn vss sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59

* INPUT PAIR AND LOADS
xm1p outn gp sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ wide for low Vgs, sources stay 0.19 V up at slow_cold
xm1n outp gn sn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xrlp outp vdd vss sky130_fd_pr__res_high_po w=2.85 l=6.52 $ 887 ohm at 0.63 mA gives 1.25 V common mode
xrln outn vdd vss sky130_fd_pr__res_high_po w=2.85 l=6.52

* TAILS
xmtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=126 l=0.5 nf=21 ad=19.14 as=19.14 pd=138.4 ps=138.4 $ 7x the bias diode, Vdsat 0.1 V at slow_cold
xmtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=126 l=0.5 nf=21 ad=19.14 as=19.14 pd=138.4 ps=138.4

* DEGENERATION
xrs sp sn vss sky130_fd_pr__res_high_po w=2.85 l=8.83 $ 1150 ohm, DC gain 0.83 at codes 4 to 7

* The lower half of the codes adds a parallel arm for a DC gain near 1. Codes 4 to 7 drop it, so their
* lower DC gain leaves room for 9 dB of peaking. The switch sits at the arm's midpoint, a virtual ground.
xrpp sp rmp vss sky130_fd_pr__res_high_po w=0.69 l=3.13 $ 4 kohm arm, 2 kohm a side
xrpn sn rmn vss sky130_fd_pr__res_high_po w=0.69 l=3.13
xmr rmp b2b rmn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 250 ohm, small next to the arm
xmip b2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter, static bit
xmin b2b b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOST CAPACITORS
* Each bit puts two capacitors in series across the sources with its switch between them. The switch
* nodes have no DC path but the junctions, so they sit near vss and the switches turn on hard.
* The weights are 1, 2 and 3 units because b2 also removes the parallel arm.
xcb0p sp d0p sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10 $ 300 fF, 150 fF across the sources
xcb0n sn d0n sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10
xmb0 d0p b0 d0n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1/10 of the unit's reactance at 1 GHz
xcb1p sp d1p sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 2 units
xcb1n sn d1n sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xmb1 d1p b1 d1n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcb2p sp d2p sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06 $ 3 units
xcb2n sn d2n sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xmb2 d2p b2 d2n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

.ends
