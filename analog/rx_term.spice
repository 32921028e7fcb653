.subckt rx_term padp padn t0 t1 t2 vss

* FIXED LEGS
xrfp1 padp ct vss sky130_fd_pr__res_high_po w=5.73 l=0.92 $ two in parallel give 62.5 ohm, a head alone is 59 ohm
xrfp2 padp ct vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xrfn1 padn ct vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xrfn2 padn ct vss sky130_fd_pr__res_high_po w=5.73 l=0.92

* TRIM SEGMENTS
xr0p padp s0p vss sky130_fd_pr__res_high_po w=1.41 l=2.86 $ 1000 ohm a side with half its switch, 5% of a leg
xr1p padp s1p vss sky130_fd_pr__res_high_po w=2.85 l=2.86 $ 500 ohm a side with half its switch
xr2p padp s2p vss sky130_fd_pr__res_high_po w=5.73 l=2.85 $ 250 ohm a side with half its switch
xr0n padn s0n vss sky130_fd_pr__res_high_po w=1.41 l=2.86
xr1n padn s1n vss sky130_fd_pr__res_high_po w=2.85 l=2.86
xr2n padn s2n vss sky130_fd_pr__res_high_po w=5.73 l=2.85

* TRIM SWITCHES
* Each switch joins the inner ends of a p and n segment and carries only differential current, so half
* of its resistance falls on each side and the junction capacitance sits behind the segment resistors.
* The gates get only about 0.86 V over the pads at slow_cold, so the switches are sized for that corner
* and code 7 still reaches 100 ohm there. The price is off-state capacitance at the low codes.
xm0 s0p t0 s0n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 123 ohm at typical, 6x that at slow_cold
xm1 s1p t1 s1n vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ binary weight
xm2 s2p t2 s2n vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 $ binary weight

* CENTRE TAP
xcct ct vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF common-mode return

.ends
