# Savrel

Savrel is the controller-side PAM4 data slice of a DRAM interface, designed at transistor level on the
open SKY130 PDK. A lane carries 2 GBd PAM4 (4 Gb/s a pin) from 1.8 V ±5% over -40 to 125 °C, and a
byte is eight data slices and one forwarded strobe. The slice serves a short point-to-point route and a
long route with a connector stub.

The transmitter is an unterminated current-steering H-bridge. Its slew is set by a cross-coupled
transconductor (Gm2) on the pads below the input transconductor (Gm1), after the low-power LVDS output
driver of the reference paper, so edges settle without ringing while the predriver sees a small load.
Two MSB bridge units and one LSB unit on shared pads make the four levels. The receiver terminates in
100 Ω on die, equalises in one source-degenerated CTLE stage and decides in six StrongARM slicers, three
for each half-rate phase of the forwarded strobe.

The slice trains itself. The byte logic (SystemVerilog, 125 MHz on 32-bit words) calibrates the
termination, trims the strobe's duty cycle, finds the strobe delay, starts and refines the six thresholds of each lane and picks the
slew code, each step with a time-out. Its codes are found on a bit-by-bit link model whose parameters
come from block simulations at the corner, and the transistor lane then runs on them. Each channel
keeps its own set of codes, and the slice switches channels by selecting a set. The trained codes
hold only near the junction temperature at which they were found, so a retraining must follow a
change of temperature; like one after a change of channel or rank, it resumes from the stored set
and searches only around it.

## Block diagram

```
 bench 1 GHz clock ─► tx_clkbuf ─► div2 ─► div2 ─► div2            (500, 250, 125 MHz)
 16 bits @ 250 MHz ─► ser_mux2 8:4 ─► ser_mux2 4:2 ─► ser_final 2:1 ─┬► predriver x2 (MSB) ─┐
                      (one tree for each bit plane)                   └► predriver x1 (LSB) ─┤ tx_driver
                                                                                            │ (3 bridge units,
 strobe: ser_final (1/0) ─► predriver x3 ─► tx_driver copy ──────────────┐                  │  Gm1, Gm2, CMFB)
                                                                         │ strobe line      │ data line
                                                                   ┌─────┴────── coupled channel ─┴──────┐
   rx_term ─► ctle ─► strobe_rx ─► delay_line ─► clk/clkb ─► div2 ─► div2                          rx_term
                          ▲ duty_trim                   └► duty_sense ─► dhi (to the logic)
                                         │                                                           │
                                         └──────────────► 6 slicers (thr_dac each) ◄─── ctle ◄───────┘
                                                               │
                                                  therm_dec ─► demux4 x4 ─► 16 bits @ 250 MHz

 byte logic (rtl/): prbs_gen, tx_gear ─► serializer inputs     demux outputs ─► rx_gear (FIFO) ─► prbs_chk
                    regs, train_seq ─► slew, boost, trim, duty, delay and threshold codes
```

## Results

Every figure names the run that made it and says where it comes from: the model (estimates from the
link model at the stated jitter and noise), the schematic (transistor netlists with junction areas
and estimated wire loads, in ngspice 45) or the extracted layout. tx_driver is drawn, and every bench
that holds it simulates its extracted layout (capacitance only) with the other blocks as
schematics. Figures from runs made before the driver was drawn are marked schematic. The typical
corner is tt, 1.8 V and 27 °C.

### Training and the lane on trained codes

The `model`, `lane_long` and `lane_short` benches characterise the blocks at their corner, train the
byte logic on the link model, and (for the lanes) run the transistor lane on lane 0's trained codes.
The tables are the last clean-clone run of `.ci/run` (commit `3e62080`). Training is the RTL on the
model, the margin is the model's estimate at 1e-12, and the lanes' figures are from the transistor
lane with the extracted driver and the other blocks as schematics, read at the slicers' trained
thresholds (160 PRBS symbols sent, 136 compared). Each eye's height is
read at the lane's own clk and clkb rising edges, each symbol at the edge of the clock whose slicers
decide it, and the best-phase height follows in brackets. The best phase is one phase for both
clocks' symbols, so where the two clocks sample at different places in the symbol it can read below
the clock-edge height. The model error compares the model's heights with the lane's at the same
instants.

Long channel (`model`, `lane_long`):

| corner | training (word clocks, status) | codes: slew, boost, trim, duty, delay, thresholds | model margin (UI) | lane errors of 136 | eye height at the clock edges (best phase), mV | eye width (UI) | model error (%) | clock phase error (ps) | energy (pJ/bit) | CPU s: characterisation, lane, whole job |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 9,364, 0x2 | 0, 3, 4, 6, 46, 14/32/51/13/31/51 | 0.190 | 0 | 75.8 (80.9) | 0.451 | 6.7 | 8.3 | 10.65 | 299, 724, 1,042 |
| slow | 8,991, 0x2 | 1, 2, 7, 2, 22, 14/32/49/15/32/49 | 0.164 | 0 | 74.9 (75.7) | 0.410 | 29.6 | 7.4 | 9.76 | 301, 648, 969 |
| fast | 9,461, 0x2 | 0, 3, 1, 9, 64, 15/30/50/15/31/50 | 0.222 | 0 | 75.8 (76.4) | 0.485 | 15.2 | -0.3 | 11.60 | 382, 843, 1,244 |
| slow_cold | 9,238, 0x2 | 7, 2, 6, 5, 88, 15/31/49/16/32/49 | 0.175 | 0 | 69.4 (69.8) | 0.375 | 21.4 | 37.5 | 9.88 | 304, 679, 1,003 |
| fast_hot | 9,306, 0x2 | 0, 4, 2, 4, 35, 17/31/46/17/32/47 | 0.270 | 0 | 58.4 (69.2) | 0.484 | 3.1 | 2.7 | 11.85 | 252, 727, 998 |

Short channel (`lane_short`; the `model` bench runs the long channel only, so no margin is given):

| corner | training (word clocks, status) | codes: slew, boost, trim, duty, delay, thresholds | lane errors of 136 | eye height at the clock edges (best phase), mV | eye width (UI) | model error (%) | clock phase error (ps) | energy (pJ/bit) | overshoot (%) | CPU s: characterisation, lane, whole job |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 9,272, 0x2 | 3, 1, 4, 7, 50, 14/31/51/13/31/51 | 0 | 112.5 (112.2) | 0.547 | 9.2 | 6.3 | 10.71 | 1.87 | 205, 675, 901 |
| slow | 9,589, 0x2 | 6, 1, 7, 3, 89, 12/31/51/13/32/51 | 0 | 104.1 (104.7) | 0.543 | 10.8 | 18.0 | 10.19 | 0.68 | 214, 575, 809 |
| fast | 9,599, 0x2 | 1, 2, 1, 10, 65, 12/31/52/12/32/53 | 0 | 92.7 (112.9) | 0.659 | 2.2 | 1.3 | 11.62 | 3.19 | 240, 796, 1,057 |
| slow_cold | 9,284, 0x2 | 6, 1, 6, 5, 57, 12/31/52/12/31/51 | 0 | 106.8 (107.7) | 0.525 | 18.4 | 13.7 | 9.73 | 0.64 | 220, 606, 846 |
| fast_hot | 9,628, 0x2 | 4, 2, 2, 3, 38, 14/31/49/14/32/49 | 0 | 92.1 (96.6) | 0.647 | 3.3 | 3.6 | 11.93 | 1.04 | 190, 644, 854 |

Thresholds are even then odd, bottom, middle and top. STATUS 0x2 is done with no time-out. Training
ends at every corner on both channels, and the duty step picks codes 2 to 10 (8 is the power-up
code). Both channels run without error at all five corners. The short channel's eyes are 0.53 to
0.66 UI wide and 92 to 113 mV tall at the clock edges, and it overshoots its settled -3 to +3 step
by 0.64 to 3.19% at the receiver pads (-3 and +3 each held for 12 UI after the PRBS). The long
channel's eyes are 0.38 to 0.49 UI wide and 58 to 76 mV tall, and the model's margin is 0.164 to
0.270 UI (timing_margin met at every corner). The model puts the clk edge within 8.3 ps of the
lane's at four corners and 37.5 ps at slow_cold. Its heights are within 3.1 to 15.2% of the lane's,
but 29.6% above them at slow and 21.4% at slow_cold (`model_agreement` is pending).

Against the schematic lanes of the run at `69b3623` every eye is narrower. The pads carry 292 to
306 fF of drawn wiring beside their 200 fF, and the Gm2 gates 275 fF, which slow the driver's edges.

| figure | long channel, schematic to extracted | short channel, schematic to extracted |
|---|---|---|
| eye width (UI) | 0.476 to 0.535, now 0.375 to 0.485 (-1 to -22%) | 0.619 to 0.737, now 0.525 to 0.659 (-9 to -15%) |
| eye height at the clock edges (mV) | 59.3 to 84.5, now 58.4 to 75.8 (-10 to +2%) | 97.1 to 119.9, now 92.1 to 112.5 (-19 to +3%) |
| model error (%) | 2.7 to 21.8, now 3.1 to 29.6 | 1.7 to 8.1, now 2.2 to 18.4 |
| slew codes trained (typical, slow, fast, slow_cold, fast_hot) | 1, 4, 0, 1, 0, now 0, 1, 0, 7, 0 | 0, 7, 1, 5, 7, now 3, 6, 1, 6, 4 |

The largest moves are where training chose another slew or delay code as well: the long channel at
slow_cold (slew 7 and delay 88 in place of 1 and 23, 0.480 to 0.375 UI) and the short channel at
typical (slew 3 in place of 0, 0.643 to 0.547 UI, with its overshoot down from 4.98 to 1.87%). At
the same codes the width still falls, by 11% on the short channel at fast (0.737 to 0.659 UI), whose
height falls 19% (114.9 to 92.7 mV) as the trained delay moves the clock off the eye's best phase
(112.9 mV there). The model's error grows at slow (14.8 to 29.6%) and fast (3.0 to 15.2%) on the
long channel and at slow_cold (8.1 to 18.4%) on the short one, because the model takes the extracted
driver's steps from the characterisation but reads the lane's eyes higher than they are (pending,
`model_agreement`). The clock phase error at slow_cold rose from 5.2 to 37.5 ps (row
clock_phase_prediction, 50 ps, met).

The CTLE boost is picked on the model, on each channel. The slew search starts at the lowest code
that the characterisation allows on each channel (code 0 at every corner here; see design-review
R6).

A whole lane job (characterisation, training and the transistor lane) costs 809 to 1,244 CPU s and
2.33 GB, under the 1,500 s cap. One channel's characterisation takes 190 to 240 CPU s on the short
channel and 252 to 382 s on the long channel against its 300 s cap (pending).

### Slew control

The slew code moves 0 to 18% of each bridge unit's tail into Gm2 and switches 160 to 1,120 fF of MIM
capacitance onto Gm2's gates, so Gm2's current arrives late and its pole sits near 100 MHz at code
7. Below that pole the driver's own differential output conductance goes negative with the code,
and above it every code is positive and larger than code 0's. The `driver` bench reads the output
admittance at the four levels, the near-end reflection and the settling into its fixture, and the
`driver_channel` bench runs a PAM4 pattern through each channel at every code and reads the
round-trip echo (near-end reflection times the loaded channel's reflection), the transmit-pad eyes
and the short channel's receiver-pad overshoot. Typical corner, clean-clone CI at `9962a5e`,
schematic (the run at `a1eb679` gave the same figures):

| code | least output conductance (mS) at 10 MHz, 500 MHz, 1, 2, 3 GHz | worst near-end reflection | settling to 5% on the fixture (ps) | worst round-trip echo, short / long | short channel: RX-pad overshoot (%), TX-pad eye against code 0 | long channel: TX-pad eye against code 0 |
|---|---|---|---|---|---|---|
| 0 | +0.03, +0.17, +0.37, +0.71, +1.04 | 0.993 | 326 | 0.152 / 0.256 | 4.28, 1.000 | 1.000 |
| 1 | -0.14, +0.25, +0.44, +0.70, +1.00 | 1.029 | 277 | 0.151 / 0.257 | 3.86, 1.000 | 0.979 |
| 2 | -0.32, +0.31, +0.47, +0.71, +1.00 | 1.066 | 237 | 0.149 / 0.257 | 3.16, 1.026 | 0.956 |
| 3 | -0.50, +0.36, +0.50, +0.73, +1.00 | 1.105 | 199 | 0.148 / 0.257 | 2.23, 1.052 | 0.940 |
| 4 | -0.67, +0.40, +0.52, +0.74, +1.01 | 1.144 | 86 | 0.146 / 0.256 | 1.22, 1.070 | 0.905 |
| 5 | -0.85, +0.43, +0.54, +0.76, +1.02 | 1.185 | 1012 | 0.145 / 0.256 | 0.27, 1.082 | 0.874 |
| 6 | -1.02, +0.44, +0.55, +0.78, +1.02 | 1.227 | 1391 | 0.144 / 0.255 | 0.06, 1.081 | 0.845 |
| 7 | -1.19, +0.46, +0.56, +0.79, +1.03 | 1.270 | 1796 | 0.144 / 0.254 | 0.10, 1.062 | 0.823 |

Over the corners (same run):

| corner | short channel RX-pad overshoot at code 0 (%) | least overshoot of codes 1 to 7 (%, code) | short TX-pad eye against code 0, codes 1 to 7 | long TX-pad eye against code 0, least (code) | slew code trained, long / short (CI at `69b3623`) |
|---|---|---|---|---|---|
| typical | 4.28 | 0.06 (6) | 1.000 to 1.082 | 0.823 (7) | 1 / 0 |
| slow | 2.07 | 0.03 (4) | 0.844 to 0.967 | 0.859 (6) | 4 / 7 |
| fast | 9.44 | 1.04 (7) | 0.969 to 1.128 | 0.768 (7) | 0 / 1 |
| slow_cold | 2.76 | 0.05 (5) | 0.848 to 0.964 | 0.779 (7) | 1 / 5 |
| fast_hot | 6.67 | 0.05 (7) | 0.987 to 1.103 | 0.824 (7) | 0 / 7 |

Every code above 0 lowers the short channel's receiver-pad overshoot, to 0.03 to 1.04% at the best
code from 2.1 to 9.4% at code 0, while its transmit-pad eye stays within 0.84 to 1.13 of code 0's.
On the fixture the codes up to 4 settle faster (326 to 86 ps at typical), and codes 5 to 7 leave a
slow tail of Gm2's late current that takes 1.0 to 1.8 ns to fall under 5%. On the long channel the
same late current is lost from the early-sampled main cursor, and the transmit-pad eye falls to 0.77
to 0.86 of code 0's at the top codes (goal 0.8, pending at fast and slow_cold).

On the extracted driver (clean-clone CI at `3e62080`) the short channel's least overshoot over code
0's is 0.006 to 0.021 of it, its transmit-pad eye stays within 0.935 to 1.114 of code 0's, and the
long channel's transmit-pad eye is 0.768 of code 0's at code 7 at fast, the only one of 40 values
under the 0.8 goal (pending). The Gm2 share at code 7 is 0.189 to 0.212, read by
`benches/gm2_share.py` from the operating points that the driver deck writes, which finds the Gm2
switches and bottom tails by their connections in the netlist that the run used.

Training picks the slew code whose strobe window is widest, keeping the lowest code on a tie. In
the clean-clone CI run at `a1eb679` it picked code 0 on the long channel at every corner and on the
short channel at four corners, where the window edges were the same delay codes for every slew
code. In the run at `69b3623`, with the duty step and the new slicers, it picks codes 1 to 4 on the
long channel at typical, slow and slow_cold and codes 1 to 7 on the short channel at four corners,
and the short channel's overshoot at its trained code (0.57 to 4.98%) meets its 10% row. Training
does not score the overshoot itself, so it uses the slew control only where the ringing costs
timing.

### Drawn driver

![tx_driver layout](doc/plots/layout_tx_driver.png)

tx_driver is drawn by `layout/tx_driver.tcl`, which places the PDK's generated devices in Magic and
wires them (`make layout`). The block is one row of columns under a met4 bus band: the Gm2 gate
delay switches and capacitors, the code inverters with the Gm2 gate lift, the three bridge units
each followed by its Gm2 slices of weights 1, 2 and 4, and then the CMFB sense resistors and
capacitors, amplifier, reference and level resistors and the 24 pF lag capacitor (an 8 x 2 MIM
array). In a column the transistors stack in groups, each inside a full tap ring, with the Gm1 PMOS
in an n-well tied to its unit's top-tail node. Every net of a column has a met3 track beside it,
and the nets that columns share run on met4 buses.

The two MSB units sit either side of the LSB unit. Each unit's tail and Gm1 pair is its own finger
array in a column drawn the same way as the other units', so the three units share their edge
effects. No dummy fingers are drawn and the units are not interdigitated with each other. The pad
and Gm2 gate devices sit at the top of each column next to the band, the pad and Gm2 gate buses lie
between supply buses, and the two CMFB sense resistors are drawn alike in neighbouring columns.

| figure | value |
|---|---|
| size | 798 x 142 µm (0.113 mm²), of which the lag capacitor takes 246 x 64 µm |
| wiring capacitance on padp / padn (the pads add 200 fF each) | 306 / 292 fF |
| wiring capacitance on the Gm2 gates ap / an | 277 / 275 fF |
| wiring capacitance on the gate inputs, CMFB sense node cm | 29 to 32 fF, 100 fF |
| all wiring capacitance | 6,622 fF |

Those are from Magic's extraction of capacitance only. The first floorplan gave 500 fF on each pad
(see the failure notes). The `tx_driver` configuration passes drc (Magic's full rules and the PDK's
KLayout deck), lvs (193 devices and 15 ports, netgen) and pex, and its fault, both CMFB sense
resistors drawn to padp, fails lvs. The benches simulate the project's own extraction,
`build/layout/tx_driver.spice`: Magic's flat netlist of the GDS with each transistor's fingers merged
into one instance with m (`layout/merge_fingers.py`). Magic's netlist as it is has 576 finger
instances where the merged one has 166, and a lane run on it held 3.03 GB against 2.37 GB.

The `bridge` bench drives tx_driver alone through 756 Ω from edges of 210 and 40 ps (the typical
predriver's), into 100 Ω and 200 fF a pad, and reads the settled PAM4 levels at every slew code.
Level mismatch ratio, worst code (code 7 at every corner), `signoff sim` on the extracted driver
and on the schematic at `fed4d6c`:

| corner | extracted | schematic |
|---|---|---|
| typical | 0.9956 | 0.9949 |
| slow | 0.9925 | 0.9929 |
| fast | 0.9765 | 0.9753 |
| slow_cold | 0.9886 | 0.9882 |
| fast_hot | 0.9915 | 0.9919 |

### Blocks

Unless a row names another run, the figures are from the clean-clone CI run at `b2b4350`, over
its five corners.

| figure | value | run |
|---|---|---|
| outer swing into 100 Ω, 8 slew codes, 3 loads | 387.7 to 414.3 mVppd over the corners (388.9 to 415.7 on the schematic at `9962a5e`) | `driver`, extracted driver, five corners, clean-clone CI at `3e62080` |
| output common mode | 0.835 to 0.968 V over the corners (0.834 to 0.966 on the schematic) | `driver`, extracted, CI at `3e62080` |
| level mismatch ratio | 0.9766 or more at every corner and code (0.976 on the schematic) | `driver`, extracted, CI at `3e62080` |
| CMFB phase margin, loop gain by Tian's injection | 46.6 degrees or more over the corners and loads, goal 45 (47.7 on the schematic) | `driver`, extracted, CI at `3e62080` |
| rx_term with zq_cal's code | 97.9 to 99.3 Ω (codes 4, 7, 1, 6, 2 at typical, slow, fast, slow_cold, fast_hot) | `zq_cal`, schematic |
| zq_cal decision error | 0.04 to 0.14% without mismatch; -1.41 to +0.67% over 10 mismatch samples at typical | `zq_cal`, schematic (the mismatch samples by `signoff sim`, outside CI) |
| strobe delay step | 5.8 ps smallest (fast), 17.1 ps largest (slow) | `delay_line`, schematic |
| strobe delay range | 1,038 ps at fast to 2,002 ps at slow_cold | `delay_line`, schematic |
| threshold DAC one-code settle to a quarter step | 23.5 ns at typical, 18.5 to 38.5 ns over the corners | `thr_dac`, schematic |
| threshold DAC range | -212.8 to +206.9 mV at typical, -201.7 to +196.2 mV at slow_cold, 6.1 to 7.0 mV a step | `thr_dac`, schematic |
| threshold DAC ripple from its clocked slicer | 0.56 to 0.81 mV peak to peak | `thr_dac`, schematic |
| decision path, PRBS through slicers, therm_dec and demux4 | no error at the five corners | `rx_decision`, schematic |
| decision path at ±20 mV around the middle threshold, clk high 531 ps (design review R21) | no error in 60 or 66 symbols at the five corners and the six crossings, least odd LSB lead over its ck2 edge 204 to 341 ps | `rx_decision` by `signoff sim` on the decision path of `eafc973`, schematic (5 errors of 60 at slow_cold before the fix); rows small_overdrive_errors in CI |
| channel loss at 1 GHz, short / long | 3.00 / 7.00 dB | `tests/test_channel.py` (channel model, ngspice AC) |
| CTLE peaking at 1 GHz over DC, boost code 7 | 8.0 to 10.4 dB (row ctle_boost_range, at least 7) | `ctle`, schematic |

### Mismatch benches

Both benches run in CI with the kit's mismatch and fixed seeds, 20 slicer_trim samples and 10 strobe
samples at each corner (`make slicer-trim` and `make strobe` run them alone). Figures from the
clean-clone CI run at `69b3623`, schematic.

| bench | result | CPU a sample |
|---|---|---|
| `slicer_trim` (trim search of one slicer's DAC code at the bottom, middle and top thresholds) | worst residual 6.81, 6.91, 6.84, 7.70 and 6.79 mV at typical, slow, fast, slow_cold and fast_hot (row slicer_residual, at most 12, met) | 6 to 13 s |
| `strobe` (duty-code search with the duty comparator, then clk's duty at the chosen code) | see below; the row strobe_duty is pending | 72 to 155 s |

The slicer's input and reference pairs are w 2.5 µm, l 0.25 µm with a tail each, after a
mismatch run on one device group at a time showed that the pairs set most of the offset (31.0 of
37.8 mV rms at fast with the first w 1.5 µm, l 0.15 µm pairs) and the latch and reset PMOS almost
none. Larger pairs (w 3 µm, l 0.3 µm) held the residual as well, but doubled the slicer's
kickback, and the model's timing margin at slow fell to 0.139 UI in the run at `2b0044a`.

The strobe's duty is trimmed by training. duty_trim steers a binary current between strobe_rx's
AC-coupled inverter inputs, and duty_sense integrates a local copy of clk over two strobe periods
and decides in a StrongARM, so dhi is valid 16 ns after a code change. The bench searches the code
as training does and reads clk's duty at the chosen code over two windows. In the run at
`2b0044a` it gave 0.34 to 7.17 ps at typical (9 samples, one search ended at code 0 with dhi
still high) and 0.79 to 9.71 ps at fast_hot (8 samples), but up to 21.0 ps at slow, 17.9 ps at
fast and 26.9 ps at slow_cold, and some samples at slow_cold, fast and fast_hot found no
operating point. The comparator's own trip behind the delay line's output edges moves from -17
to +29 ps over the corners and mismatch, which sets the residual.

### Crossed corners

The block benches ran at six crossings of supply, temperature, process and res/cap that the locked
corners leave out (configuration `crossed/savrel.toml`, schematic, by `signoff sim` outside CI).
The driver, serializer, CTLE and zq_cal benches ran on their present circuits at `05bfc82` and
`10c7792`. The delay_line, slicer, thr_dac, slicer_trim (10 samples) and strobe (4 samples) benches
ran again on the circuits of `69b3623`, beside that commit's CI run. The rx_decision bench with its
small-overdrive case ran at every crossing on the decision path of `eafc973` with the first slicer,
and at two crossings with the w 3 µm pairs. Not run: strobe at fast_rc_high_hot, and rx_decision
with the w 2.5 µm pairs.

| crossing | process, supply, temperature, res/cap | what missed |
|---|---|---|
| slow_cold_high_supply | ss, 1.89 V, -40 °C, high | CMFB phase margin 44.4 degrees against the 45-degree goal; slicer kickback 7.99 mV; one strobe sample of four found no operating point |
| fast_hot_low_supply | ff, 1.71 V, 125 °C, low | slicer kickback 5.81 mV |
| slow_rc_low_cold | ss, 1.71 V, -40 °C, low | slicer resolves 2 mV in 493 ps against 400; slicer kickback 7.92 mV; one strobe sample of four found no operating point |
| slow_rc_low_hot | ss, 1.71 V, 125 °C, low | slicer kickback 6.03 mV; strobe duty 4.5 to 18.0 ps, 2 of 4 samples over 10 |
| fast_rc_high_cold | ff, 1.89 V, -40 °C, high | slicer kickback 8.21 mV; strobe duty 3.7 to 13.3 ps, 2 of 4 samples over 10 |
| fast_rc_high_hot | ff, 1.89 V, 125 °C, high | slicer kickback 6.00 mV |

strobe_rx now gives a clock at slow_rc_low_cold (design review R24), and every delay_line row is
met at the six crossings (steps of 10.9 to 17.6 ps, ranges of 1,259 to 1,677 ps). The slicer's
residual after trim is 5.9 to 7.6 mV at the six crossings, and the strobe duty at
fast_hot_low_supply is 0.7 to 5.7 ps. The DAC settles in 20.5 to 46.5 ns with 0.48 to 0.71 mV of
ripple. Everything else met its row or budget: swing (375 to 421 mVppd), RLM (0.979 or more),
skew (-2.0 to 4.9 ps), the top Gm2 share (0.19 to 0.21), the CTLE's peaking (7.8 dB or more), the
serializer, the decision path (no error at any crossing) and rx_term with zq_cal's code (97.8 to
99.4 Ω).

### Logic

| figure | value | run |
|---|---|---|
| logic bench | 0 failures in 11 cases, 310 CPU s beside other runs; a full training 9,226 word clocks and a resume 2,021; every check record the same as on `3723edd` | `logic` (RTL in Icarus 13 on the link model of `model/data/char_typical.json`), `tb/logic_bench.py` on `d9f7764` |
| reset test | 18,210 checks passed, 0 failed | `make reset-test` on `d9f7764` |
| synthesis, eight lanes | 59,687 generic cells and 9,891 flops, no latch, about 70 s and 2.6 GB | `make synth` (Yosys with read_slang) on `d9f7764` |
| training budget | 8,850 to 10,550 word clocks by design, time-outs 13,440 in all; a resume at most 18,560 with its fallback | `doc/logic.rst` |

### Logic flow

`flow/run.sh` takes the RTL list of the Makefile through the kit's stock OpenROAD flow (ORFS in
`$FLOW_HOME`, sky130hd) into `build/flow`, or into the bench's own folder, and stops after the final
report. Yosys reads the SystemVerilog with read_slang and maps the adders through ABC's speed script.
The flow repairs timing at two corners, slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V), and
the SDC (`flow/constraint.sdc`) applies a 5% derate, early and late. The tree is built first, and
setup and hold are repaired after the SDC is read again, so that the port budgets count from the
registers' mean clock arrival. `flow/run_flow.py` (`make flow`) runs the flow with four threads
(`SAVREL_FLOW_THREADS`) and then times the routed layout in OpenROAD with the extracted SPEF and one
corner's Liberty at a time. It is written as a command bench of the sign-off, but it is left out of
`signoff/savrel.toml`, because its last run took 92 minutes and CI must end within 90. The seven
flow rows stand in `signoff/pending`.

The clocks are clk at 8 ns and clk_tx and clk_rx at 4 ns. clk and clk_tx are timed as synchronous.
The crossings from and to clk_rx (the FIFO's Gray pointers and the read of its storage) are bounded
to 4 ns without clock latency, and the codes to the analog blocks to 8 ns. zq_hi, dhi and rst_n have
no timing to their first flop.

The first runs missed 125 MHz at the slow corner by about 4 ns in the RTL's own paths. The logic was
restructured so that no step of the training moves by a clock (`doc/logic.rst`, Timing structure):
every check record of the logic bench stayed the same, and the model bench at slow_cold trained to
the same codes (slew 7, delay 88, 0.175 UI, `signoff sim` on `c91db1d`). Before any timing repair,
the worst setup slack at the slow corner with placement parasitics went from -5.12 ns (TNS -8,198
ns) to -0.83 ns (TNS -5.0 ns). The routed run on `c91db1d` (`flow/run.sh` with four threads beside
other runs, then `flow/run_flow.py --timing-only` on its layout) gave the figures below. It misses
setup at the slow corner by 12 ps, on the checker's balance step. Commit `d9f7764` takes that step
as one biased count of 16 bits and lets the flow repair every violating endpoint against a 0.2 ns
margin; the logic bench is unchanged by it, and it has not been through the flow yet.

| figure | value |
|---|---|
| route violations, antenna violations | 0, 0 (met) |
| setup slack, slow and fast | -0.012 ns (unmet) and +1.530 ns |
| hold slack, slow and fast | +0.300 and +0.105 ns |
| derate read back from the SDC, fastest clock | 5.00%, 4.000 ns |
| cells and their area, fill, decap and taps left out | 58,177 cells, 0.623 mm² |
| die | 1,176 µm square, 1.38 mm² |
| wall time | 92 minutes beside other runs: synthesis 3.0, floorplan 0.9, placement 9.2, tree 2.0, global routing 10.7, detailed routing 62.5, report 1.9 |
| detailed routing | 0 violations after 14 iterations (41,956 after the first), then 106 and 10 antenna violations, each repaired with a new route, and 0 |
| CPU time and peak memory | 17,680 s, 4.6 GB (detailed routing) |

A run of the flow beside the clean-clone CI run at `aa3fa4c` was killed by the kernel for want of
memory in detailed routing (4.2 GB beside eight lane jobs of about 2.3 GB each in 24 GB), so CI must
give the flow a job slot of its own memory when it comes back into the sign-off.

Three planted faults run in the sign-off, each a patch applied to a copy, and the clean-clone CI run
at `9962a5e` caught all three. The time-out reloaded at every try of a step
(`tests/faults/logic_timeout.patch`) fails logic_failures (3 checks in `tb/logic_bench.py` on a copy
of `d9f7764`, where the stuck lane's strobe search never ends). The CTLE's n-side boost
capacitors wired to the p source (`tests/faults/ctle_boost_one_source.patch`) take the top code's
peaking down to 0.2 to 0.8 dB and fail ctle_boost_range. Gm2's level-shift resistors taken from the
wrong pads (`tests/faults/gm2_straight.patch`) make each Gm2 pair load the bridge, and the swing
falls to 324 mVppd at fast and 330 mVppd at typical against 360 (schematic), so it fails swing.

The plots are generated files. `channel/plot_loss.py` writes the channel loss, `make eye` writes the
eye from the typical lane run's raw file, and `make bathtub trace` writes the bathtub and the
training trace from the typical model run's folder. The eyes, the bathtub and the trace shown are
redrawn (`model/lane.py --raw`, `model/bench.py --from`) from the typical `lane_long`, `lane_short`
and `model` runs of the clean-clone CI run at `9962a5e`. The eye plots mark the clk and clkb
sampling phases and draw the height bars there. The redraw reads the run's saved characterisation,
which is rounded, so the redrawn long-channel figures differ slightly from the bench's (model error
17.2% against 17.6%, bathtub 0.240 UI against 0.238).

![Slicer-input eye, long channel, typical](doc/plots/eye_long_typical.png)

![Slicer-input eye, short channel, typical](doc/plots/eye_short_typical.png)

![Bathtub, long channel, typical](doc/plots/bathtub_long_typical.png)

![Training trace, long channel, typical](doc/plots/training_long_typical.png)

![Channel loss](doc/plots/channel_loss.png)

## Training and the link model

The `model` bench characterises the blocks at its corner (`model/characterise.py`): the driver into
the channel and the receiver front end at each slew code, crosstalk from the strobe and the
neighbouring pair, the CTLE's transfer and noise at each boost, the DAC's transfer and step response,
the slicers' offsets, kickback and noise, rx_term at each trim code, the absolute delay from the
strobe's RX pads to the slicer clock at each of the 128 delay codes, and clk's duty at duty codes
0, 8 and 15, from which the model answers the duty comparator and moves its clkb edge. The link model (`model/link.py`)
builds each lane's slicer input from those responses, picks the CTLE boost for the channel (the boost whose narrowest eye is widest at one threshold and
at the thresholds a DAC code either side, because training places a threshold to about a code), and
drives the RTL through cocotb on Icarus (`model/train.py`), where the logic trains every lane. The
bench prints the trained codes, the word clocks of the training and the timing margin at an estimated
1e-12 error rate. The `lane_long` bench does the same and then runs the transistor lane on lane 0's
trained codes. It reads each eye's width at the slicers' trained thresholds, compares the model's eyes
on the lane's own symbols with the lane's (`model_error_pct`), and compares the model's clk edge with
the lane's (`clock_phase_error_ps`).

The model's eyes carry the lane's aggressor as well. Its sources start at the first launch while the
victim's symbol 0 reaches the TX pads only after the serializer, so the aggressor leads by the
victim's TX-pad latency less the aggressor's own pad delay (7.9 to 8.5 UI over the corners). The
victim's latency is read where its TX pads cross zero between opposite symbols. The aggressor's pad
delay and its TX-pad level (72.25 mV a symbol unit on the long channel, 69.02 mV on the short) are
read from the characterisation's neighbour step, which drives the same sources, because the
neighbour response is normalised per volt at the aggressor's TX pads.

The termination deck runs first, with rx_term at every trim code and the pads at mid-supply, as on
the zq_cal bench (the channel run puts them 12 mV higher at typical). `calibrated_trim()` repeats
training's termination step on that table against zq_cal's balance of 102.5 Ω, and every receiver
in the later decks sits at the trim it returns. The file stores that trim as `channels.<name>.trim`
and the channel's responses under `channels.<name>.trims`, keyed by trim. The model refuses a trim
that has no responses, because a termination error changes the shape of the far-end step and not
only its height. Where training commits another trim, the `model` and lane benches characterise the
channel again at that trim and train once more, and a second change of trim fails the bench. While
the termination step sweeps the trim, the training's byte stream holds the slicer inputs at 0 V at
the trims that were not characterised, since that step scores nothing. The strobe path's delay
table is taken at the calibrated trim and serves every trim.

The model's figures assume 3 ps rms random strobe jitter and 20 ps peak-to-peak deterministic jitter
(dual-Dirac in the statistical eye, a 7.3 MHz sinusoid in the byte stream), the characterised noise
of the CTLE and the slicer, the slicers' kickback, and the strobe and one neighbouring lane as
aggressors. A transient run proves no low error rate, and every rate from the model is an estimate.

`model/data/char_typical.json` is generated by `make characterise` (the `characterise` bench at
typical, both channels at all eight trims, on the drawn driver of `a765b80`, whose CMFB fingers were changed after it) and feeds the logic bench. That bench needs the channels at all eight trims, because its cases can end on any of
them, so the `characterise` bench runs with `--all-trims` and eight ngspice processes at once
(`--jobs 8`). The logic bench refuses a file that lacks a trim. Every corner run of the `model`, `lane_long` and `lane_short` benches characterises
the current design afresh.

## Set-up

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice 45,
Icarus Verilog 13, Yosys with read_slang, Magic 8.3, Python 3.11 with the packages in
`requirements.txt` (numpy, scipy, matplotlib, pillow, pytest, cocotb), and the sky130A PDK under
`$PDK_ROOT`. `make layout-plot` also needs the klayout module of the Python in `$PYTHON_EXE`. `signoff`
judges every bench and prints one verdict on its last line. Only `SIGNOFF PASS` is signed off. While
rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

```
make lane      # characterisation, training on the model and the transistor lane, long channel, typical
make test      # the project's tests
```

`make layout` draws tx_driver and extracts it into `build/layout`, and every target that simulates
the driver builds it first. `make bridge` runs the drawn driver's own bench. `make lane CORNER=slow` runs another corner, `make lane-short` the short channel's lane, `make model` the model bench alone, `make logic` the
logic bench, and `make signoff` the whole sign-off. `make slicer-trim` and `make strobe` run the two
mismatch benches alone, and `make crossed` the block benches at the crossed corners outside CI.
CI (`.ci/run`) runs the tests, synthesises the logic, draws the driver and runs the sign-off of both
configurations, `signoff/savrel.toml` and `signoff/tx_driver.toml`, with as many jobs as
memory allows at 2.5 GB each (eight here), the mismatch benches included. The last clean-clone run of `.ci/run` with an empty
HOME, at commit `3e62080`, took 3,438 s (57 minutes) on 8 cores with the ten lane runs, both
mismatch benches, the layout and both configurations. The tests (441) took 62 s, the rows of
`signoff/savrel.toml` 2,865 s and its three faults 392 s, all three caught, and it ended SIGNOFF OPEN
with every item that failed on `signoff/pending`. `signoff/tx_driver.toml` ended SIGNOFF PASS (drc,
lvs, pex, the bridge row at five corners in 27 s, and its fault caught). The run before, at
`7b0db14`, took 3,322 s and failed on common_mode (0.811 V at slow_cold) and timing_margin (0.084 UI
at slow_cold, 0.116 at slow), because the first drawing put the CMFB devices in another model bin
(see the failure notes), and on the fault gm2_straight, which still patched the schematic alone.
Since `3e62080` only the README, the failure notes and the pending texts changed.

Each bench's CPU time at a corner in the run at `3e62080` (command benches print their own `cpu_s`,
which counts every ngspice process they start; the mismatch decks print their ngspice's own):

| bench | kind | CPU s a corner |
|---|---|---|
| `lane_long` | characterisation, training and transistor lane, long channel | 969 to 1,244 |
| `lane_short` | the same on the short channel | 809 to 1,057 |
| `model` | characterisation and training, long channel | 306 to 415 |
| `strobe` | duty-code search and duty, one mismatch sample | 11 to 159 a sample |
| `slicer_trim` | trim search at three thresholds, one mismatch sample | 6 to 10 a sample, 20 samples |
| `driver_channel` | driver on both channels at every slew code | 136 to 176 |
| `logic` | RTL on the link model, one run | 73 |
| `rx_decision` | ngspice deck with the small-overdrive case | 300 to 385 (work tree) |

## Repository

| folder | holds |
|---|---|
| analog/ | one leaf subcircuit a file, and the levels above them with their wire loads |
| channel/ | the channel generator and the generated short and long ladders |
| benches/ | ngspice decks of the block benches |
| rtl/ | the byte logic in SystemVerilog |
| tb/ | the cocotb logic bench and the reset test |
| model/ | characterisation, link model, training runner, model and lane benches, measurements |
| signoff/ | the configuration, the locked limits and the pending list |
| crossed/ | the configuration of the crossed corners, run outside CI |
| layout/ | the Magic script of the drawn driver, its extraction, the finger merge and the layout plot |
| doc/ | logic, design review, failure notes, plots |
| tests/ | pytest tests, and faults/ with the planted faults |

## Datasheet and release

`doc/datasheet.rst` describes the slice for a user of the IP: ports, registers, operating
conditions, the results at every corner and channel with each figure's source and run, the energy
by supply, and what is not met.

No release is cut. Sign-off of the two configurations, as last run:

| configuration | command and commit | verdict |
|---|---|---|
| `signoff/tx_driver.toml` | `signoff run --release` on the driver of `ce9ec95` (unchanged since), 104 s | SIGNOFF PASS: lock, drc, lvs, pex, the bridge row at five corners and the fault |
| `signoff/tx_driver.toml` | `signoff run` in the clean-clone CI at `aa3fa4c` | SIGNOFF PASS |
| `signoff/savrel.toml` | `signoff run` in the clean-clone CI at `f37b55b`, 64 minutes for the whole of `.ci/run` on 8 cores with an empty HOME, exit 0 | SIGNOFF OPEN: every failed item on `signoff/pending`; faults 3 of 3 caught; model margins 0.164 to 0.270 UI, and slow_cold (slew 7, delay 88) and fast (slew 0, delay 64) trained to the same codes as before |
| `signoff/savrel.toml` | `signoff run` in the clean-clone CI at `aa3fa4c`, 68 minutes for the whole of `.ci/run` on 8 cores, with a flow run beside it for most of that time | SIGNOFF FAIL: spec 19 of 29 items, failed on timing_margin (0.126 UI at slow_cold) beside the pending rows; goals 20 of 21 (pending); faults 3 of 3 caught |

The timing_margin miss at `aa3fa4c` came from a checker pipeline that changed the timing of the
search points (see Logic flow), which was taken out after that run. With it taken out, the model
bench at slow_cold trains to delay 88 again and gives 0.175 UI (`signoff sim` on the landed logic).
The whole of `.ci/run` was not run again on the last commit. `signoff run --release` was not run on
`signoff/savrel.toml`, because a release runs every check (about an hour here) and binding rows
stand in `signoff/pending` without three recorded attempts that show them out of reach, so it
cannot pass.

## Open items

Every row of the specification that is not met yet, and every part not built yet, stands in
`signoff/pending` with its reason. CI prints that list after the sign-off run.
