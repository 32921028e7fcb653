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
```

## Results

All figures are from the schematic (transistor netlists with junction areas and estimated wire
loads), in ngspice 45, at the typical corner (tt, 1.8 V, 27 °C) unless a corner is named. Nothing is
drawn or extracted yet, and there is no link model yet. The run is the `signoff sim` bench named.

| figure | value | run |
|---|---|---|
| PAM4 PRBS7 errors, long channel | 0 in 136 symbols compared (320 bits simulated) | `lane_long` |
| eye height at the slicer input | 93.5 mV worst (bottom 93.5, middle 95.5, top 98.2) | `lane_long` |
| eye width at the slicer input | 0.636 UI worst (bottom 0.636, middle 0.680, top 0.643) | `lane_long` |
| energy, lane and strobe path | 10.0 pJ/bit (TX data 4.1, TX strobe 3.1, RX data 1.05, RX strobe 1.8) | `lane_long` |
| CPU of one lane run | 886 s, 2.8 s a bit (1,465 s beside other runs) | `lane_long` in CI |
| outer swing into 100 Ω, 8 slew codes, 3 loads | 393 to 404 mVppd | `driver` |
| output common mode | 0.918 to 0.924 V | `driver` |
| level mismatch ratio | 0.955 or more | `driver` |
| 20-80% outer edge, slew code 0 to 7 | 107 to 143 ps (126 to 160 ps at slow_cold) | `driver` |
| MSB-to-LSB skew at the pads | within ±1.8 ps | `driver` |
| CMFB phase margin, fixture / +7.5 pF / +18 pF a pad | 48 to 58° | `driver` |
| strobe delay step | 9.7 to 12.4 ps (17.0 ps largest at slow) | `delay_line` |
| strobe delay range | 1,432 ps (1,038 ps at fast) | `delay_line` |
| channel loss at 1 GHz, short / long | 3.00 / 7.00 dB | `tests/test_channel.py` (channel model, ngspice AC) |

The lane ran with fixed codes (slew 0, boost 4, trim 4, delay 2, thresholds 7, 32 and 57 on both
phases), set by hand until the logic trains them. A run of 136 symbols proves no error rate.

The same lane with the same hand-set codes at the other corners (schematic). The rows come from one
`signoff run`, except slow_cold, which comes from `signoff sim`, because that corner of the full run was
stopped by the out-of-memory killer while two more ngspice runs shared the machine. The energy column
was measured again from those runs' raw files (`model/lane.py --raw`) after the energy window was cut
to end with the last word launched.

| corner | symbol errors | eye height | eye width | energy |
|---|---|---|---|---|
| typical | 0 | 93.5 mV | 0.636 UI | 10.0 pJ/bit |
| fast | 0 | 63.4 mV | 0.664 UI | 10.3 pJ/bit |
| slow | 75 | 102.6 mV | 0.435 UI | 9.8 pJ/bit |
| fast_hot | 64 | 67.3 mV | 0.650 UI | 10.6 pJ/bit |
| slow_cold | 29 | 111.5 mV | 0.354 UI | 9.1 pJ/bit |

Slow, slow_cold and fast_hot fail with codes set for typical, and those corners wait for trained
codes. The eye rows are met on the schematic at every corner. They ask for the extracted driver,
which is not drawn yet. The driver bench meets swing and RLM at every corner, and its common mode
misses at fast_hot (1.015 V). The delay line meets its rows at every corner.

The plots are generated files. `channel/plot_loss.py` writes the channel loss, and `make eye` writes
the eye from the typical lane run's raw file through `model/lane.py --raw`.

![Slicer-input eye, long channel, typical](doc/plots/eye_long_typical.png)

![Channel loss](doc/plots/channel_loss.png)

## Set-up

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice 45,
Python 3.11 with the packages in `requirements.txt`, and the sky130A PDK under `$PDK_ROOT`. `signoff`
judges every bench and prints one verdict on its last line. Only `SIGNOFF PASS` is signed off. While
rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

```
make lane      # the transistor lane on the long channel at the typical corner
make test      # the project's tests
```

`make lane CORNER=slow` runs another corner, and `make signoff` runs the whole sign-off as CI does
(`.ci/run`). A whole CI run took 32 minutes of wall time on 8 cores, with four sign-off runs at a
time, because a lane run holds about 4.2 GB.

## Repository

| folder | holds |
|---|---|
| analog/ | one leaf subcircuit a file, and the levels above them with their wire loads |
| channel/ | the channel generator and the generated short and long ladders |
| benches/ | ngspice decks of the block benches |
| model/ | the lane bench script and its measurements |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, failure notes, plots |
| tests/ | pytest tests |

## Open items

Every row of the specification that is not met yet, and every part not built yet, stands in
`signoff/pending` with its reason. CI prints that list after the sign-off run.
