.subckt duty_trim corrp corrn dc0 dc1 dc2 dc3 vbn vdd vss

* CODE COMPLEMENTS
xcn0 db0 dc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcp0 db0 dc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcn1 db1 dc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp1 db1 dc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn2 db2 dc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp2 db2 dc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn3 db3 dc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp3 db3 dc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BINARY SINKS
* Each bit sinks its current from corrn while it is high and from corrp while it is low, so the
* total is fixed and only the difference follows the code.
xi0 s0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, about 0.4 uA from the 100 uA bias diode
xhn0 corrn dc0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering switch, as wide as its sink
xhp0 corrp db0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 units
xhn1 corrn dc1 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhp1 corrp db1 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units
xhn2 corrn dc2 s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhp2 corrp db2 s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi3 s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=3 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 units
xhn3 corrn dc3 s3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xhp3 corrp db3 s3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* COMMON-MODE RETURN
* The sinks take 15 units from the two nodes together, and a common-mode shift moves the clock's duty
* as much as the difference does. A PMOS mirror of the same 15 units returns half of it to each node.
xir ms vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=3 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 units
xmd ms ms vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the two halves match
xmp corrp ms vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the diode
xmn corrn ms vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as mp

.ends
