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
termination, finds the strobe delay, starts and refines the six thresholds of each lane and picks the
slew code, each step with a time-out. Its codes are found on a bit-by-bit link model whose parameters
come from block simulations at the corner, and the transistor lane then runs on them.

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
                                         │                                                           │
                                         └──────────────► 6 slicers (thr_dac each) ◄─── ctle ◄───────┘
                                                               │
                                                  therm_dec ─► demux4 x4 ─► 16 bits @ 250 MHz

 byte logic (rtl/): prbs_gen, tx_gear ─► serializer inputs     demux outputs ─► rx_gear (FIFO) ─► prbs_chk
                    regs, train_seq ─► slew, boost, trim, delay and threshold codes
```

## Results

Every figure names the run that made it and says where it comes from. Nothing is drawn or extracted
yet, so the transistor figures are from the schematic (transistor netlists with junction areas and
estimated wire loads) in ngspice 45, and the model's figures are estimates from the link model at the
stated jitter and noise. The typical corner is tt, 1.8 V and 27 °C.

### Training and the lane on trained codes

The `model`, `lane_long` and `lane_short` benches characterise the blocks at their corner, train the
byte logic on the link model, and (for the lanes) run the transistor lane on lane 0's trained codes.
The tables are the last clean-clone run of `.ci/run` (commit `e047e6b`). Training is the RTL on the
model, the margin is the model's estimate at 1e-12, and the lanes' figures are from the schematic,
read at the slicers' trained thresholds (160 PRBS symbols sent, 136 compared).

Long channel (`model`, `lane_long`):

| corner | training (word clocks, status) | codes: slew, boost, trim, delay, thresholds | model margin (UI) | lane errors of 136 | eye height (mV) | eye width (UI) | model error (%) | clock phase error (ps) | energy (pJ/bit) | lane bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 9,138, 0x2 | 0, 3, 4, 46, 11/31/53/11/31/52 | 0.282 | 0 | 94.0 | 0.526 | 11.5 | -0.8 | 10.23 | 2,507 |
| slow | 8,903, 0x2 | 0, 2, 7, 21, 17/32/47/18/32/48 | 0.266 | 0 | 91.4 | 0.530 | 12.8 | -2.5 | 9.44 | 2,225 |
| fast | 8,957, 0x2 | 0, 3, 1, 66, 10/30/54/11/32/55 | 0.130 | 0 | 84.3 | 0.456 | 3.6 | -2.5 | 11.04 | 2,880 |
| slow_cold | 8,920, 0x2 | 1, 2, 6, 58, 15/32/50/14/31/50 | 0.278 | 2 | 91.4 | 0.514 | 12.4 | 4.7 | 9.43 | 2,571 |
| fast_hot | 9,448, 0x2 | 0, 3, 2, 36, 14/31/50/14/32/51 | 0.174 | 0 | 76.7 | 0.460 | 6.6 | -2.6 | 11.26 | 2,421 |

Short channel (`lane_short`; its margin is the model's on the lane bench's own characterisation and
training, read outside CI, since the `model` bench runs the long channel):

| corner | training (word clocks, status) | codes: slew, boost, trim, delay, thresholds | model margin (UI) | lane errors of 136 | eye height (mV) | eye width (UI) | model error (%) | clock phase error (ps) | energy (pJ/bit) | overshoot (%) | lane bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 9,368, 0x2 | 0, 1, 4, 49, 11/31/52/11/31/52 | 0.528 | 0 | 116.6 | 0.679 | 2.1 | 2.1 | 10.24 | 5.07 | 2,124 |
| slow | 8,903, 0x2 | 0, 1, 7, 23, 14/32/50/14/32/50 | 0.451 | 0 | 113.3 | 0.664 | 4.5 | -4.8 | 9.45 | 5.27 | 1,968 |
| fast | 9,095, 0x2 | 0, 1, 1, 68, 9/31/55/10/32/55 | 0.568 | 0 | 111.3 | 0.685 | 2.2 | 5.3 | 11.04 | 4.11 | 2,487 |
| slow_cold | 8,874, 0x2 | 0, 1, 6, 27, 11/32/52/11/32/53 | 0.510 | 0 | 119.7 | 0.668 | 5.2 | -5.4 | 9.22 | 5.46 | 2,070 |
| fast_hot | 9,540, 0x2 | 0, 1, 2, 40, 13/31/50/14/32/51 | 0.549 | 0 | 101.3 | 0.680 | 2.0 | 3.0 | 11.27 | 4.13 | 1,978 |

Thresholds are even then odd, bottom, middle and top. STATUS 0x2 is done with no time-out. Training
ends at every corner on both channels, and the termination step settles on the code that the
`zq_cal` bench gives at each corner. The short channel runs without error at all five corners, with
eyes 0.664 to 0.685 UI wide and 101 to 120 mV tall, and overshoots its settled -3 to +3 step by 4.1
to 5.5% at the receiver pads (-3 and +3 each held for 12 UI after the PRBS). The long channel runs
without error at four corners; at slow_cold it made 2 errors of 136, both odd-phase +1 read as +3,
with the slicer input 30 mV or more below the top threshold at the clk edges, so the fault lies in
the decision path after the slicer inputs (see the failure notes; pending). The model's margin
misses 0.15 UI only at fast on the long channel (0.130 UI), where the top eyes are the narrowest. The
model puts the clk edge within 5.4 ps of the lane's, and its eye heights on the lane's own symbols
are within 2.0 to 12.8% of the lane's.

The CTLE boost is picked on the model, on each channel (on the long channel boost 3 at typical,
fast and fast_hot and 2 at slow and slow_cold; boost 1 on the short channel at every corner). An
earlier pick by eye height chose boost 5 at the ff corners, where it over-equalised and closed the
model's eyes to about 0.04 UI. The slew search starts at the lowest code that the characterisation
allows on each channel (code 0 at every corner here; see design-review R6).

A lane run costs 1,281 to 1,773 CPU s (3.5 to 5.5 s a bit) and 2.22 GB on the 10 ps step limit,
and the characterisation before it 615 to 1,054 CPU s for one channel.

### Blocks

Unless a row names another run, the figures are from the clean-clone CI run at `b2b4350`, over
its five corners.

| figure | value | run |
|---|---|---|
| outer swing into 100 Ω, 8 slew codes, 3 loads | 379 to 419 mVppd over the corners | `driver`, schematic, five corners |
| output common mode | 0.837 to 0.964 V over the corners, within 20 mV of VDD/2 | `driver`, schematic |
| level mismatch ratio | 0.982 or more at every corner (0.997 at typical) | `driver`, schematic |
| CMFB phase margin, loop gain by Tian's injection | 46.0 to 51.1 degrees, 42.5 at slow_cold on the fixture and 44.5 at fast_hot on the long load (goal 45) | `driver`, schematic |
| rx_term with zq_cal's code | 97.9 to 99.3 Ω (codes 4, 7, 1, 6, 2 at typical, slow, fast, slow_cold, fast_hot) | `zq_cal`, schematic |
| zq_cal decision error | 0.04 to 0.14% without mismatch; -1.41 to +0.67% over 10 mismatch samples at typical | `zq_cal`, schematic (the mismatch samples by `signoff sim`, outside CI) |
| strobe delay step | 5.8 ps smallest (fast), 17.1 ps largest (slow) | `delay_line`, schematic |
| strobe delay range | 1,038 ps at fast to 2,002 ps at slow_cold | `delay_line`, schematic |
| threshold DAC one-code settle to a quarter step | 23.5 ns at typical, 18.5 to 38.5 ns over the corners | `thr_dac`, schematic |
| threshold DAC range | -212.8 to +206.9 mV at typical, -201.7 to +196.2 mV at slow_cold, 6.1 to 7.0 mV a step | `thr_dac`, schematic |
| threshold DAC ripple from its clocked slicer | 0.56 to 0.81 mV peak to peak | `thr_dac`, schematic |
| decision path, PRBS through slicers, therm_dec and demux4 | no error at the five corners | `rx_decision` by `signoff sim` at each corner, schematic (no row reads it, so CI does not run it) |
| channel loss at 1 GHz, short / long | 3.00 / 7.00 dB | `tests/test_channel.py` (channel model, ngspice AC) |
| CTLE peaking at 1 GHz over DC, boost code 7 | 8.0 to 10.4 dB (row ctle_boost_range, at least 7) | `ctle`, schematic |

### Mismatch benches

Both run outside CI (`make slicer-trim`, `make strobe`, configuration `offline/savrel.toml`) because
their samples cost more than CI can carry while a lane run costs 3.5 to 5.5 CPU seconds a bit, and both
rows stand in `signoff/pending`. Both are schematic runs with the kit's mismatch, by `signoff sim`.

| bench | result | CPU a sample |
|---|---|---|
| `slicer_trim`, 20 samples a corner, run in the work tree while the driver, rx_term and decision-path cells were being changed | worst residual 6.80, 8.40, 7.60 and 6.00 mV at typical, slow, slow_cold and fast_hot; 24.68 mV at fast, where 2 samples run out of DAC range (slicer offset sigma 35 to 41 mV) | 27 to 44 s |
| `strobe`, 10 samples at typical, 2 at the other corners | duty error 1.6 to 27.5 ps at typical (6 of 10 over 10 ps), 9.5 to 28.4 ps elsewhere, on the trained codes of the CI run at `9f7531a` (the deck now holds those of `b2b4350`) | 97 to 172 s |

### Crossed corners

The block benches ran once at six crossings of supply, temperature, process and res/cap that the
locked corners leave out (`make crossed`, configuration `crossed/savrel.toml`, schematic). The
first run was at `ef4f7ef`, before the driver, rx_term and decision-path changes, and rx_decision
did not finish there. The `rx_decision` and `zq_cal` benches were run again on the new circuits at
`10c7792`, and the `driver` bench at every crossing on the final slew section at `05bfc82` (each
by `signoff sim`). The slicer_trim and strobe benches were not run at the crossings.

| crossing | process, supply, temperature, res/cap | what missed |
|---|---|---|
| slow_cold_high_supply | ss, 1.89 V, -40 °C, high | CMFB phase margin 44.4 degrees against the 45-degree goal (36.3 before the 16 µm CMFB pair) |
| fast_hot_low_supply | ff, 1.71 V, 125 °C, low | nothing (the delay line's own duty figure reads 16.6 ps, which no row holds) |
| slow_rc_low_cold | ss, 1.71 V, -40 °C, low | strobe_rx gives no clock, so every delay_line row fails; the slicer resolves 2 mV in 487 ps against the 400 ps budget; the driver's common mode, 0.815 V before, is 0.834 V on the final driver (met), and its CMFB phase margin 51.1 degrees |
| slow_rc_low_hot | ss, 1.71 V, 125 °C, low | nothing on the final driver (CMFB phase margin 47.5 degrees, 44.7 before) |
| fast_rc_high_cold | ff, 1.89 V, -40 °C, high | nothing on the final driver (CMFB phase margin 50.4 degrees, 43.5 before) |
| fast_rc_high_hot | ff, 1.89 V, 125 °C, high | nothing on the final driver (common mode 0.957 to 0.962 V, 1.005 to 1.015 V on the first driver) |

Everything else met its row or budget: swing (375 to 421 mVppd on the final driver), RLM (0.979
or more), skew (-2.0 to 4.9 ps), the top Gm2 share (0.19 to 0.21), the CTLE's peaking (7.8 dB or
more), the DAC's settling and ripple, the serializer, the decision path (no error at any crossing)
and rx_term with zq_cal's code (97.8 to 99.4 Ω).

### Logic

| figure | value | run |
|---|---|---|
| logic bench | 0 failures in 7 cases, 249 CPU s | `logic` (RTL in Icarus 13 on the link model of `model/data/char_typical.json`) |
| reset test | 14,592 checks passed, 0 failed | `make reset-test` |
| synthesis, eight lanes | about 51,000 generic cells and 9,000 flops, no latch, about 160 s and 2.6 GB | `make synth` (Yosys with read_slang) |
| training budget | 8,800 to 10,500 word clocks by design, time-outs 13,312 in all | `doc/logic.rst` |

Three planted faults run in the sign-off, each a patch applied to a copy. The time-out counter that
never expires (`tests/faults/logic_timeout.patch`) fails logic_failures. The CTLE's n-side boost
capacitors wired to the p source (`tests/faults/ctle_boost_one_source.patch`) take the top code's
peaking from 8.0 to 10.4 dB down to 0.2 to 0.8 dB (`signoff sim ... ctle` on a patched copy at each
corner, schematic) and fail ctle_boost_range. Gm2's level-shift resistors taken from the wrong pads
(`tests/faults/gm2_straight.patch`) make each Gm2 pair load the bridge, and the swing at slew code 7
falls to 204 mVppd at typical against 360 (`signoff sim ... driver` on a patched copy, schematic), so
it fails swing.

The plots are generated files. `channel/plot_loss.py` writes the channel loss, `make eye` writes the
eye from the typical lane run's raw file, and `make bathtub trace` writes the bathtub and the
training trace from the typical model run's folder. The eyes, the bathtub and the trace shown are
redrawn (`model/lane.py --raw`, `model/bench.py --from`) from the typical `lane_long`, `lane_short`
and `model` runs of the clean-clone CI run at `e047e6b`. The redrawn bathtub reads 0.284 UI where
the bench printed 0.282: the redraw reads the run's saved characterisation, which is rounded, and
the bench computed its figure on the unrounded one, while training ran on the saved file.

![Slicer-input eye, long channel, typical](doc/plots/eye_long_typical.png)

![Slicer-input eye, short channel, typical](doc/plots/eye_short_typical.png)

![Bathtub, long channel, typical](doc/plots/bathtub_long_typical.png)

![Training trace, long channel, typical](doc/plots/training_long_typical.png)

![Channel loss](doc/plots/channel_loss.png)

## Training and the link model

The `model` bench characterises the blocks at its corner (`model/characterise.py`): the driver into
the channel and the receiver front end at each slew code, crosstalk from the strobe and the
neighbouring pair, the CTLE's transfer and noise at each boost, the DAC's transfer and step response,
the slicers' offsets, kickback and noise, rx_term at each trim code, and the absolute delay from the
strobe's RX pads to the slicer clock at each of the 128 delay codes. The link model (`model/link.py`)
builds each lane's slicer input from those responses, picks the CTLE boost for the channel (the boost whose narrowest eye is widest at one threshold and
at the thresholds a DAC code either side, because training places a threshold to about a code), and
drives the RTL through cocotb on Icarus (`model/train.py`), where the logic trains every lane. The
bench prints the trained codes, the word clocks of the training and the timing margin at an estimated
1e-12 error rate. The `lane_long` bench does the same and then runs the transistor lane on lane 0's
trained codes. It reads each eye's width at the slicers' trained thresholds, compares the model's eyes
on the lane's own symbols with the lane's (`model_error_pct`), and compares the model's clk edge with
the lane's (`clock_phase_error_ps`).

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
typical, both channels at all eight trims, 1,571 CPU s, made with the characterisation of
`168efd9`) and feeds the logic bench. That bench needs the channels at all eight trims, because its cases can end on any of
them, so the `characterise` bench runs with `--all-trims` and eight ngspice processes at once
(`--jobs 8`). The logic bench refuses a file that lacks a trim. Every corner run of the `model`, `lane_long` and `lane_short` benches characterises
the current design afresh.

## Set-up

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice 45,
Icarus Verilog 13, Yosys with read_slang, Python 3.11 with the packages in `requirements.txt`
(numpy, scipy, matplotlib, pillow, pytest, cocotb), and the sky130A PDK under `$PDK_ROOT`. `signoff`
judges every bench and prints one verdict on its last line. Only `SIGNOFF PASS` is signed off. While
rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

```
make lane      # characterisation, training on the model and the transistor lane, long channel, typical
make test      # the project's tests
```

`make lane CORNER=slow` runs another corner, `make lane-short` the short channel's lane, `make model` the model bench alone, `make logic` the
logic bench, and `make signoff` the whole sign-off. `make slicer-trim` and `make strobe` run the two
mismatch benches and `make crossed` the block benches at the crossed corners, all outside CI.
CI (`.ci/run`) runs the tests, synthesises the logic and runs the sign-off with as many jobs as memory allows at 2.5 GB each (eight here). The last
clean-clone run of `.ci/run` with an empty HOME, at commit `e047e6b`, took 5,366 s (89 minutes) on
8 cores with the ten lane runs (long and short channel at five corners): the rows took 4,329 s and
the three faults 728 s. Tests (217) and synthesis passed and all three faults were caught. The
sign-off ended SIGNOFF FAIL because the long channel's lane made 2 errors at slow_cold, which were
not on `signoff/pending` then; that row was added after the run, so every item that failed in it now
stands in the list, and the run was not repeated. The mismatch benches run outside CI for their cost.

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
| crossed/, offline/ | configurations run outside CI: the crossed corners and the mismatch benches |
| doc/ | logic, design review, failure notes, plots |
| tests/ | pytest tests, and faults/ with the planted faults |

## Open items

Every row of the specification that is not met yet, and every part not built yet, stands in
`signoff/pending` with its reason. CI prints that list after the sign-off run.
