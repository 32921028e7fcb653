.subckt rx_bias iref vbn vdd vss

* REFERENCE DIODE
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 100 uA in three 6 um fingers at L=0.5, the tails' own finger

* VBN FILTER
* The series resistor keeps tail kickback off the reference. With its capacitor and the CTLE tail gates
* (0.9 pF together) it makes a 4 ns filter, short enough not to hold up a lane run.
xrf iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=7.37 $ 4 kohm
xcf vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xcd vdd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF local supply decoupling

.ends
