.subckt div2 clk clkb rst q qb vdd vss

* NEXT STATE
* Reset gates the toggle, so q first rises on the first rising clk edge after rst falls.
xnext_p1 next_mid qbi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 2.4x the nfet
xnext_p2 next rst next_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as next_p1
xnext_n1 next qbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one pass gate
xnext_n2 next rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as next_n1

* MASTER, OPEN WHILE CLK IS LOW
xpass_mn next clkb m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate into one inverter
xpass_mp next clk m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, evens the clk and clkb loads
xinv_mn mb m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a slave pass gate and an inverter
xinv_mp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet
xinv_mtn mt mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as inv_mn
xinv_mtp mt mb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as inv_mp
xhold_mn mt clk m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, evens the clk and clkb loads
xhold_mp mt clkb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, minimum

* SLAVE, OPEN WHILE CLK IS HIGH
* Both slave nodes are written at once from strong inverters, so q and qb switch together.
xpass_san mt clk sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overdrives the cross-coupled keeper
xpass_sap mt clkb sa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pass_san
xpass_sbn mb clk sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_san
xpass_sbp mb clkb sb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pass_san
xkeep_san sa sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
xkeep_sap sa sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
xkeep_sbn sb sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
xkeep_sbp sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel
* The reset also clears the slave at once. A divider further down the chain gets no clock edge
* while the one above it is held in reset, and it would otherwise keep its power-up state.
xclear_sa sa rst vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ beats the weak keeper

* OUTPUTS
xpre_qn qi sa vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light load on the slave node
xpre_qp qi sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.7x the nfet, sets q and qb delays equal
xpre_qbn qbi sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pre_qn plus the toggle gate load
xpre_qbp qbi sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ pre_qp plus the toggle gate load
xout_qn q qi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a divider and up to ten pass-gate pairs
xout_qp q qi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x the nfet, equal rise and fall
xout_qbn qb qbi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as out_qn
xout_qbp qb qbi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as out_qp
.ends
