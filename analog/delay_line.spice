.subckt delay_line in out outb c0 c1 c2 c3 c4 c5 c6 vdd vss

* CODE COMPLEMENTS
xcn0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ settles the switches within 200 ps of a code change
xcp0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twice its nfet where that is above minimum
xcn1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ settles the switches within 200 ps of a code change
xcp1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twice its nfet where that is above minimum
xcn2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ settles the switches within 200 ps of a code change
xcp2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ twice its nfet where that is above minimum
xcn3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ settles the switches within 200 ps of a code change
xcp3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ twice its nfet where that is above minimum
xcn4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 $ settles the switches within 200 ps of a code change
xcp4 cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ twice its nfet where that is above minimum
xcn5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ settles the switches within 200 ps of a code change
xcp5 cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=5.52 l=0.15 ad=1.6008 as=1.6008 pd=11.62 ps=11.62 $ twice its nfet where that is above minimum
xcn6 cb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=5.52 l=0.15 ad=1.6008 as=1.6008 pd=11.62 ps=11.62 $ settles the switches within 200 ps of a code change
xcp6 cb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=11.04 l=0.15 ad=3.2016 as=3.2016 pd=22.66 ps=22.66 $ twice its nfet where that is above minimum

* INPUT BUFFER
xbn1 i1 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as a line stage
xbp1 i1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as a line stage
xbn2 n0 i1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as a line stage
xbp2 n0 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as a line stage

* LINE
xn1 n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp1 n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn4 n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp4 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn5 n5 n4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp5 n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn6 n6 n5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp6 n6 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn7 n7 n6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp7 n7 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn8 n8 n7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp8 n8 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn9 n9 n8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp9 n9 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn10 n10 n9 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp10 n10 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn11 n11 n10 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp11 n11 n10 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn12 n12 n11 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp12 n12 n11 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn13 n13 n12 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp13 n13 n12 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn14 n14 n13 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp14 n14 n13 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn15 n15 n14 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp15 n15 n14 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn16 n16 n15 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp16 n16 n15 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn17 n17 n16 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp17 n17 n16 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn18 n18 n17 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp18 n18 n17 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn19 n19 n18 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp19 n19 n18 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn20 n20 n19 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp20 n20 n19 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn21 n21 n20 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp21 n21 n20 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn22 n22 n21 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp22 n22 n21 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn23 n23 n22 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp23 n23 n22 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn24 n24 n23 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp24 n24 n23 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn25 n25 n24 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp25 n25 n24 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn26 n26 n25 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp26 n26 n25 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn27 n27 n26 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp27 n27 n26 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn28 n28 n27 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp28 n28 n27 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn29 n29 n28 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp29 n29 n28 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn30 n30 n29 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp30 n30 n29 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn31 n31 n30 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp31 n31 n30 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn32 n32 n31 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp32 n32 n31 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn33 n33 n32 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp33 n33 n32 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn34 n34 n33 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp34 n34 n33 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn35 n35 n34 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp35 n35 n34 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn36 n36 n35 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp36 n36 n35 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn37 n37 n36 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp37 n37 n36 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn38 n38 n37 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp38 n38 n37 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn39 n39 n38 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp39 n39 n38 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn40 n40 n39 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp40 n40 n39 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn41 n41 n40 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp41 n41 n40 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn42 n42 n41 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp42 n42 n41 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn43 n43 n42 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp43 n43 n42 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn44 n44 n43 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp44 n44 n43 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn45 n45 n44 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp45 n45 n44 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn46 n46 n45 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp46 n46 n45 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn47 n47 n46 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp47 n47 n46 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn48 n48 n47 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp48 n48 n47 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn49 n49 n48 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp49 n49 n48 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn50 n50 n49 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp50 n50 n49 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn51 n51 n50 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp51 n51 n50 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn52 n52 n51 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp52 n52 n51 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn53 n53 n52 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp53 n53 n52 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn54 n54 n53 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp54 n54 n53 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn55 n55 n54 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp55 n55 n54 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn56 n56 n55 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp56 n56 n55 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn57 n57 n56 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp57 n57 n56 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn58 n58 n57 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp58 n58 n57 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn59 n59 n58 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp59 n59 n58 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall
xn60 n60 n59 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit stage
xp60 n60 n59 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal rise and fall

* SWITCHED LOADS
* Each bit's loads sit on two node pairs of opposite parity (n, n+1, n+3, n+4), so rising and falling
* edges see the same load and the duty cycle holds at every code. No two bits share a node or touch,
* because a load's delay grows with the load on the stage before it.
* The c0 to c2 capacitors are 17% and c3 8% larger per LSB than the coarse ones. The trims were set
* in simulation so that every step stays within 1.5 ps of the mean at typical.
xtn1_4 m1_4 c4 n1 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp1_4 m1_4 cb4 n1 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc1_4 m1_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn2_4 m2_4 c4 n2 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp2_4 m2_4 cb4 n2 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc2_4 m2_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn4_4 m4_4 c4 n4 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp4_4 m4_4 cb4 n4 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc4_4 m4_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn5_4 m5_4 c4 n5 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp5_4 m5_4 cb4 n5 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc5_4 m5_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn7_5 m7_5 c5 n7 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp7_5 m7_5 cb5 n7 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc7_5 m7_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn8_5 m8_5 c5 n8 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp8_5 m8_5 cb5 n8 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc8_5 m8_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn10_5 m10_5 c5 n10 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp10_5 m10_5 cb5 n10 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc10_5 m10_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn11_5 m11_5 c5 n11 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp11_5 m11_5 cb5 n11 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc11_5 m11_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn13_5 m13_5 c5 n13 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp13_5 m13_5 cb5 n13 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc13_5 m13_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn14_5 m14_5 c5 n14 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp14_5 m14_5 cb5 n14 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc14_5 m14_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn16_5 m16_5 c5 n16 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp16_5 m16_5 cb5 n16 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc16_5 m16_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn17_5 m17_5 c5 n17 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp17_5 m17_5 cb5 n17 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc17_5 m17_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn19_6 m19_6 c6 n19 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp19_6 m19_6 cb6 n19 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc19_6 m19_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn20_6 m20_6 c6 n20 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp20_6 m20_6 cb6 n20 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc20_6 m20_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn22_6 m22_6 c6 n22 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp22_6 m22_6 cb6 n22 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc22_6 m22_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn23_6 m23_6 c6 n23 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp23_6 m23_6 cb6 n23 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc23_6 m23_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn25_6 m25_6 c6 n25 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp25_6 m25_6 cb6 n25 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc25_6 m25_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn26_6 m26_6 c6 n26 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp26_6 m26_6 cb6 n26 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc26_6 m26_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn28_6 m28_6 c6 n28 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp28_6 m28_6 cb6 n28 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc28_6 m28_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn29_6 m29_6 c6 n29 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp29_6 m29_6 cb6 n29 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc29_6 m29_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn31_6 m31_6 c6 n31 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp31_6 m31_6 cb6 n31 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc31_6 m31_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn32_6 m32_6 c6 n32 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp32_6 m32_6 cb6 n32 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc32_6 m32_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn34_6 m34_6 c6 n34 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp34_6 m34_6 cb6 n34 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc34_6 m34_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn35_6 m35_6 c6 n35 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp35_6 m35_6 cb6 n35 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc35_6 m35_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn37_6 m37_6 c6 n37 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp37_6 m37_6 cb6 n37 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc37_6 m37_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn38_6 m38_6 c6 n38 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp38_6 m38_6 cb6 n38 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc38_6 m38_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn40_6 m40_6 c6 n40 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp40_6 m40_6 cb6 n40 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc40_6 m40_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn41_6 m41_6 c6 n41 vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xtp41_6 m41_6 cb6 n41 vdd sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ 4 LSB, scaled with its capacitor
xc41_6 m41_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.767 l=2.767 $ 4 LSB
xtn43_3 m43_3 c3 n43 vss sky130_fd_pr__nfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ 2 LSB, scaled with its capacitor
xtp43_3 m43_3 cb3 n43 vdd sky130_fd_pr__pfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ 2 LSB, scaled with its capacitor
xc43_3 m43_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.993 l=1.993 $ 2 LSB
xtn44_3 m44_3 c3 n44 vss sky130_fd_pr__nfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ 2 LSB, scaled with its capacitor
xtp44_3 m44_3 cb3 n44 vdd sky130_fd_pr__pfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ 2 LSB, scaled with its capacitor
xc44_3 m44_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.993 l=1.993 $ 2 LSB
xtn46_3 m46_3 c3 n46 vss sky130_fd_pr__nfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ 2 LSB, scaled with its capacitor
xtp46_3 m46_3 cb3 n46 vdd sky130_fd_pr__pfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ 2 LSB, scaled with its capacitor
xc46_3 m46_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.993 l=1.993 $ 2 LSB
xtn47_3 m47_3 c3 n47 vss sky130_fd_pr__nfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ 2 LSB, scaled with its capacitor
xtp47_3 m47_3 cb3 n47 vdd sky130_fd_pr__pfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ 2 LSB, scaled with its capacitor
xc47_3 m47_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.993 l=1.993 $ 2 LSB
xtn49_2 m49_2 c2 n49 vss sky130_fd_pr__nfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xtp49_2 m49_2 cb2 n49 vdd sky130_fd_pr__pfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xc49_2 m49_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 1 LSB
xtn50_2 m50_2 c2 n50 vss sky130_fd_pr__nfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xtp50_2 m50_2 cb2 n50 vdd sky130_fd_pr__pfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xc50_2 m50_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 1 LSB
xtn52_2 m52_2 c2 n52 vss sky130_fd_pr__nfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xtp52_2 m52_2 cb2 n52 vdd sky130_fd_pr__pfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xc52_2 m52_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 1 LSB
xtn53_2 m53_2 c2 n53 vss sky130_fd_pr__nfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xtp53_2 m53_2 cb2 n53 vdd sky130_fd_pr__pfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xc53_2 m53_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 1 LSB
xtn55_1 m55_1 c1 n55 vss sky130_fd_pr__nfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xtp55_1 m55_1 cb1 n55 vdd sky130_fd_pr__pfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xc55_1 m55_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 1 LSB
xtn56_1 m56_1 c1 n56 vss sky130_fd_pr__nfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xtp56_1 m56_1 cb1 n56 vdd sky130_fd_pr__pfet_01v8 w=0.81 l=0.15 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 1 LSB, scaled with its capacitor
xc56_1 m56_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 1 LSB
xtn58_0 m58_0 c0 n58 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 LSB, scaled with its capacitor
xtp58_0 m58_0 cb0 n58 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 LSB, scaled with its capacitor
xc58_0 m58_0 vss sky130_fd_pr__cap_mim_m3_1 w=0.967 l=0.967 $ 0.5 LSB
xtn59_0 m59_0 c0 n59 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 LSB, scaled with its capacitor
xtp59_0 m59_0 cb0 n59 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 LSB, scaled with its capacitor
xc59_0 m59_0 vss sky130_fd_pr__cap_mim_m3_1 w=0.967 l=0.967 $ 0.5 LSB

* PHASE SPLITTER
* The always-on pass gate stands in for the extra inverter of the true branch.
xsan1 sa n60 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the line
xsap1 sa n60 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the line
xsan2 p sa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the line
xsap2 p sa vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the line
xstn sb vdd n60 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x the line nfet, matches one stage
xstp sb vss n60 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x the line nfet, matches one stage
xsbn pb sb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the line
xsbp pb sb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the line
xkn1 pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the pair into line
xkp1 pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the pair into line
xkn2 p pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the pair into line
xkp2 p pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the pair into line

* OUTPUT DRIVERS
xdn1 q p vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of three
xdp1 q p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ taper of three
xdn2 qb pb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of three
xdp2 qb pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ taper of three
xkn3 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the pair into line
xkp3 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the pair into line
xkn4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the pair into line
xkp4 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the pair into line
xon out q vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock load of three slicers and a divider
xop out q vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 3.5x the nfet, equal edges into the 72 fF load
xobn outb qb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock load of three slicers and a divider
xobp outb qb vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 3.5x the nfet, equal edges into the 72 fF load

.ends
