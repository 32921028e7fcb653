.subckt slicer inp inn refp refn clk q qb vdd vss

* INPUT AND REFERENCE PAIRS
* The reference pair is crossed onto the drains, so the decision is on (inp - inn) - (refp - refn).
* Each pair has its own tail. With one shared tail the pair at the higher common mode took the
* current, so at fast a DAC millivolt was worth 0.76 to 1.17 input millivolts as the DAC's common
* mode moved from 130 mV below the inputs' to 110 mV above. With two tails it is worth 0.93 to 0.98.
xin_p left inp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 8.5 mV Vth sigma against 14 at w=1.5 l=0.15, w=3 l=0.3 doubled the kickback
xin_n right inn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as in_p
xref_n left refn tailref vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ equal to in_p for a 1:1 threshold
xref_p right refp tailref vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as ref_n
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 mV in 376 ps at slow, 4 um gains 8 ps for more clock load
xtailref tailref clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as tail

* KICKBACK NEUTRALISATION
* Each input also sees the opposite drain through a dummy, so the falling drains couple into both inputs alike.
xneut_p right inp right vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a third of in_p, a larger dummy raises the reset kick
xneut_n left inn left vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as neut_p
* The input pair draws a channel charge in proportion to the input at every rising clk, which the source
* resistance turns into a gain loss (135 mV acts as 153 mV behind 1.5 kohm). These dummies are inverted while
* clk is low and return about the same charge on the rising edge.
xcharge_p clk inp clk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with the pairs' gate area
xcharge_n clk inn clk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as charge_p

* REGENERATIVE LATCH
xlatch_nl outl outr left vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, fast regeneration at slow
xlatch_nr outr outl right vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as latch_nl
xlatch_pl outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ narrow, keeps the common-mode dip short
xlatch_pr outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as latch_pl

* RESET
xpre_ol outl clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full reset in 500 ps at slow
xpre_or outr clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pre_ol
xpre_dl left clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pre_ol
xpre_dr right clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pre_ol
* Short the outputs during reset to clear the last decision, which would otherwise bias the next.
xpre_eq outl clk outr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pre_ol

* OUTPUT BUFFERS
* Inverters isolate the latch nodes from the SR latch, whose input load depends on its state.
xbuf_pl set outl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch node
xbuf_nl set outl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ high trip point, fires early in regeneration
xbuf_pr reset outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as buf_pl
xbuf_nr reset outr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as buf_nl

* SR LATCH
xset_pull qb set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers hold_pqb 2:1
xreset_pull q reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as set_pull
xhold_pq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, also the rising edge of q
xhold_nq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper
xhold_pqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as hold_pq
xhold_nqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as hold_nq
.ends
