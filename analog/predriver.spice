.subckt predriver inp inn outp outn vbn vdd vss

* FIRST STAGE
Xin1a fn inp ft vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small so the serializer sees under 25 fF
Xin1b fp inn ft vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches in1a
Xr1a vdd fp vss sky130_fd_pr__res_high_po w=1.41 l=8.56 $ 0.9 V swing at 0.4 mA
Xr1b vdd fn vss sky130_fd_pr__res_high_po w=1.41 l=8.56 $ matches r1a
Xin1t ft vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12 $ 12 bias cells, 0.4 mA

* SECOND STAGE
Xin2a outn fp st vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ steers all of the tail with 0.9 V at its gate
Xin2b outp fn st vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ matches in2a
Xr2a top outp vss sky130_fd_pr__res_high_po w=1.41 l=3.14 $ 1 kohm so the 1 mA tail swings 0.87 V at slow_cold, which both bridge tails need
Xr2b top outn vss sky130_fd_pr__res_high_po w=1.41 l=3.14 $ matches r2a
Xin2t st vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=30 $ 30 bias cells, 1 mA
Xipsup top cmg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ carries the whole stage current with 0.5 V across it

* COMMON-MODE LOOP
Xrsa outp cms vss sky130_fd_pr__res_high_po w=0.35 l=39.23 $ light load on the outputs
Xrsb outn cms vss sky130_fd_pr__res_high_po w=0.35 l=39.23
Xrsu vdd cms vss sky130_fd_pr__res_high_po w=0.35 l=59.33 $ lifts the sensed level by a quarter of the way to vdd for the NMOS pair
Xrrt vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=14.85
Xrrb ref vss vss sky130_fd_pr__res_high_po w=0.35 l=21.67 $ output level 0.815 V at typical, low enough that the PMOS switches of Gm1 and the follower cells keep their drive at ss and -40 C
Xioa oa cms ot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xiob cmg ref ot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xioc oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xiod cmg oa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xiot ot vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ two bias cells
Xicc cmg vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF, a smaller cap lets the loop ring at 400 MHz when the inputs sit behind 300 ohm
.ends
