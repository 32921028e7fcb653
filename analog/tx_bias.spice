.subckt tx_bias iref vbn vbp vdd vss

* NMOS REFERENCE
Xdn iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 $ three cells, 33 uA each
Xrf iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=4.06 $ with the tail gates it filters the bench noise

* PMOS REFERENCE
Xmn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3
Xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=3 $ three cells, same as the top tails
.ends
