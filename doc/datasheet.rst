Savrel PAM4 data slice
======================

Savrel is the controller-side data slice of a DRAM interface on the SKY130 PDK. Each lane carries
2 GBd PAM4, 4 Gb/s a pin, from a 1.8 V ±5% supply over -40 to 125 °C. A byte is eight data slices
and one forwarded strobe, and the same slice serves a short point-to-point route and a long route
with a connector stub. Every analog block is hand-written SPICE on the kit's devices, the byte logic
is synthesisable SystemVerilog, and a bit-by-bit link model fed by block simulations at each corner
lets the logic train itself before the transistor lane runs on the trained codes.

The transmitter is an unterminated current-steering H-bridge. A cross-coupled transconductor (Gm2)
on the pads, below the input transconductor (Gm1), sets the slew. The slew code moves up to 18% of
each bridge unit's tail current into Gm2 and switches capacitance onto Gm2's gates, so the late
current of Gm2 damps the ringing of the unterminated line while the predriver sees a small load.
Two MSB units and one LSB unit on shared pads make the four levels, and a common-mode loop with RC
compensation and a split PMOS tail holds the pads near 0.9 V. The receiver terminates in a trimmed
100 Ω, equalises in one source-degenerated CTLE stage with a 3-bit boost, and decides in six
StrongARM slicers, three for each half-rate phase of the forwarded strobe, each with its own 6-bit
threshold DAC. A thermometer decoder and TSPC demultiplexers bring each phase down to 250 MHz.

The strobe is sent by a copy of the data driver. At the receiver it passes a CTLE like the data's,
a limiting buffer with a trimmed duty correction, and a 7-bit switched-load delay line. The byte
logic runs at 125 MHz on 32-bit words. It calibrates the termination against a precision resistor,
trims the strobe's duty, searches the strobe delay, places the six thresholds of every lane and
picks the slew code for the channel, each step with a time-out. The codes are kept in a register
set for each channel, and a retraining resumes from the stored set.

Channels are the project's own coupled RLGC ladders with skin and dielectric loss, 3.0 dB (short)
and 7.0 dB (long) at 1 GHz, with 200 fF of pad and ESD capacitance at each end. No compliance with a
standard is claimed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Value
     - Note
   * - Supply
     - 1.71 to 1.89 V
     - one supply for the data transmitter, strobe transmitter, data receiver and strobe receiver
   * - Junction temperature
     - -40 to 125 °C
     - with codes trained at the operating temperature
   * - Symbol rate
     - 2 GBd PAM4
     - 4 Gb/s a pin, eight data pins and one strobe a byte
   * - Reference clock
     - 1 GHz differential
     - through 50 Ω with real edges, divided to 500, 250 and 125 MHz in the slice
   * - Reference current
     - 100 µA
     - into each of iref and irefs, from a source of 200 kΩ to vss. The outer swing scales with the
       current that reaches iref.
   * - Precision resistor
     - 2.87 kΩ on zq
     - zq_cal balances a replica leg at a seventh of it, the replica of a 102.5 Ω termination
   * - Channels
     - 3.0 and 7.0 dB at 1 GHz
     - 60 mm point to point, and 150 mm with a connector and a 12 mm stub

The corners are the five that the sign-off runs: typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V,
125 °C), fast (ff, 1.89 V, -40 °C), slow_cold (ss, 1.71 V, -40 °C) and fast_hot (ff, 1.89 V,
125 °C).

Ports
-----

The transmitter (``tx``) and the receiver (``rx``) are the two analog top levels of a lane. The
byte logic (``savrel_byte``) drives their codes and data for eight lanes.

.. list-table:: Transmitter ``tx``
   :header-rows: 1
   :widths: 24 8 68

   * - Port
     - Dir
     - Function
   * - ``ckp``, ``ckn``
     - in
     - 1 GHz differential reference clock
   * - ``rst``
     - in
     - divider reset, which fixes the phase of the 500, 250 and 125 MHz clocks
   * - ``dm0`` to ``dm7``, ``dl0`` to ``dl7``
     - in
     - MSB and LSB of the eight symbols of a 250 MHz word, taken on ``ck250``
   * - ``s0``, ``s1``, ``s2``
     - in
     - slew code of the selected channel
   * - ``iref``, ``irefs``
     - in
     - reference currents of the data and the strobe driver
   * - ``padp``, ``padn``
     - out
     - data pads
   * - ``strobep``, ``stroben``
     - out
     - forwarded 1 GHz strobe pads
   * - ``ck250``
     - out
     - 250 MHz word clock to the logic
   * - ``vdd``, ``vdds``, ``vss``
     - supply
     - data transmitter, strobe transmitter, ground

.. list-table:: Receiver ``rx``
   :header-rows: 1
   :widths: 24 8 68

   * - Port
     - Dir
     - Function
   * - ``padp``, ``padn``
     - in
     - data pads, terminated in the trimmed 100 Ω
   * - ``strobep``, ``stroben``
     - in
     - strobe pads
   * - ``t0`` to ``t2``
     - in
     - termination trim
   * - ``b0`` to ``b2``
     - in
     - CTLE boost of the selected channel
   * - ``d0`` to ``d6``
     - in
     - strobe delay code
   * - ``k0c0`` to ``k5c5``
     - in
     - threshold codes of slicers 0 to 5 (bottom, middle and top of the even phase, then of the odd)
   * - ``dc0`` to ``dc3``
     - in
     - strobe duty code
   * - ``iref``, ``irefs``
     - in
     - reference currents of the data and the strobe receiver
   * - ``q0`` to ``q15``
     - out
     - demultiplexed decisions, 16 bits at 250 MHz
   * - ``clk``, ``clkb``, ``ck2``, ``ck4``
     - out
     - slicer clocks and the divided clocks (``ck4`` is the 250 MHz word clock)
   * - ``dhi``
     - out
     - duty comparator, high while clk's high time is too long
   * - ``slicep``, ``slicen``
     - out
     - CTLE output, for test
   * - ``vdd``, ``vdds``, ``vss``
     - supply
     - data receiver, strobe receiver, ground

The byte logic's ports are listed in the logic notes (*Logic*, section Ports). Its clocks are the
125 MHz core clock, the 250 MHz TX gear clock aligned with it, and the 250 MHz RX word clock of the
demultiplexer at any phase.

Registers
---------

The byte logic is written through a 32-bit register port on the core clock. Each channel has its
own set of codes: the slew code, the lowest allowed slew code, the CTLE boost, the strobe delay and
every lane's six thresholds. CONTROL bit 1 selects the set that drives the codes, and DELAY and
THRESHOLD read and write the selected set. The termination trim and the duty code are shared,
because they are calibrated against the precision resistor and the strobe's own duty. The fields
and reset values are given in the logic notes (*Logic*, section Register map).

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 54

   * - Address
     - Register
     - Access
     - Function
   * - 0x00
     - CONTROL
     - rw
     - start a training or a resume, channel select, idle TX pattern, counter clear, word capture
   * - 0x01
     - STATUS
     - ro
     - busy, done, a time-out bit for each step, resume fell back to full training, step running
   * - 0x02
     - FALLBACK
     - ro
     - lanes with a slicer left at its previous threshold, lanes without a marker
   * - 0x03
     - TRAIN_CLOCKS
     - ro
     - word clocks of the last training or resume
   * - 0x04, 0x05
     - CHANNEL_LONG, CHANNEL_SHORT
     - rw
     - slew code, lowest allowed slew code and CTLE boost of each channel
   * - 0x06
     - TRIM
     - rw
     - termination trim, shared by both channels
   * - 0x07
     - DELAY
     - rw
     - strobe delay code of the selected channel
   * - 0x08, 0x09
     - SETTLE, DWELL
     - rw
     - wait after a code change and words counted at each search point
   * - 0x0A
     - USER_WORD
     - rw
     - word of the user pattern
   * - 0x0B
     - WORDS
     - ro
     - words checked since the counters were cleared
   * - 0x0C
     - LANE_ENABLE
     - rw
     - lanes that take part in training
   * - 0x0D
     - DUTY
     - rw
     - strobe duty code, shared by both channels
   * - 0x10 to 0x17
     - TIMEOUT1 to 8
     - rw
     - time-out of each training step
   * - 0x18 to 0x1F
     - STEP_CLOCKS1 to 8
     - ro
     - word clocks of each step in the last training
   * - 0x20 to 0x2F
     - THRESHOLD
     - rw
     - the six threshold codes of each lane in the selected channel's set
   * - 0x30 to 0x37
     - ALIGN
     - rw
     - symbol slip, pairing and word delay of each lane
   * - 0x38 to 0x3F
     - RX_WORD
     - ro
     - each lane's aligned word at the last capture
   * - 0x40 to 0x7F
     - ERRORS, WORD_ERRORS
     - ro
     - checker errors of each slicer and word errors of each lane

A training is started by writing CONTROL bit 0. Writing bits 0 and 2 together starts a resume,
which calibrates the termination and the duty again, checks the stored codes on full PRBS and
searches only around them. Where the stored codes are no longer good, the resume falls back to the
full training and sets STATUS bit 10. The trained codes hold only near the temperature at which
they were found. On the long channel, codes trained at 27 °C fail at 125 °C, so a resume must
follow a change of junction temperature.

Results
-------

Every figure is marked by its source: (M) the link model at 3 ps rms random and 20 ps peak-to-peak
deterministic strobe jitter, with the characterised noise of the CTLE and the slicers, (S) the
schematic and (E) the transistor lane or bench with the extracted driver and the other blocks as
schematics. The lane sends 160 PAM4 PRBS symbols and compares 136 (272 bits), so its error count
proves no low error rate, and the margin at 1e-12 is the model's estimate. Eye heights are read at
the lane's clk and clkb edges and widths at the slicers' trained thresholds. The model error
compares the model's eye heights with the lane's at the same instants. The tables are from the
clean-clone CI run at ``3e62080``. The logic of this release trains to the same long-channel codes
on the same characterisations at all five corners (model bench by ``signoff sim``).

.. list-table:: Long channel
   :header-rows: 1
   :widths: 11 15 10 10 8 9 9 9 9

   * - Corner
     - Codes: slew, boost, trim, duty, delay
     - Training (word clocks)
     - Margin at 1e-12 (UI)
     - Errors of 136
     - Eye height (mV)
     - Eye width (UI)
     - Model error (%)
     - Energy (pJ/bit)
   * - typical
     - 0, 3, 4, 6, 46
     - 9,364
     - 0.190 (M)
     - 0 (E)
     - 75.8 (E)
     - 0.451 (E)
     - 6.7
     - 10.65 (E)
   * - slow
     - 1, 2, 7, 2, 22
     - 8,991
     - 0.164 (M)
     - 0 (E)
     - 74.9 (E)
     - 0.410 (E)
     - 29.6
     - 9.76 (E)
   * - fast
     - 0, 3, 1, 9, 64
     - 9,461
     - 0.222 (M)
     - 0 (E)
     - 75.8 (E)
     - 0.485 (E)
     - 15.2
     - 11.60 (E)
   * - slow_cold
     - 7, 2, 6, 5, 88
     - 9,238
     - 0.175 (M)
     - 0 (E)
     - 69.4 (E)
     - 0.375 (E)
     - 21.4
     - 9.88 (E)
   * - fast_hot
     - 0, 4, 2, 4, 35
     - 9,306
     - 0.270 (M)
     - 0 (E)
     - 58.4 (E)
     - 0.484 (E)
     - 3.1
     - 11.85 (E)

.. list-table:: Short channel
   :header-rows: 1
   :widths: 11 15 10 8 9 9 10 9 9

   * - Corner
     - Codes: slew, boost, trim, duty, delay
     - Training (word clocks)
     - Errors of 136
     - Eye height (mV)
     - Eye width (UI)
     - RX-pad overshoot (%)
     - Model error (%)
     - Energy (pJ/bit)
   * - typical
     - 3, 1, 4, 7, 50
     - 9,272
     - 0 (E)
     - 112.5 (E)
     - 0.547 (E)
     - 1.87 (E)
     - 9.2
     - 10.71 (E)
   * - slow
     - 6, 1, 7, 3, 89
     - 9,589
     - 0 (E)
     - 104.1 (E)
     - 0.543 (E)
     - 0.68 (E)
     - 10.8
     - 10.19 (E)
   * - fast
     - 1, 2, 1, 10, 65
     - 9,599
     - 0 (E)
     - 92.7 (E)
     - 0.659 (E)
     - 3.19 (E)
     - 2.2
     - 11.62 (E)
   * - slow_cold
     - 6, 1, 6, 5, 57
     - 9,284
     - 0 (E)
     - 106.8 (E)
     - 0.525 (E)
     - 0.64 (E)
     - 18.4
     - 9.73 (E)
   * - fast_hot
     - 4, 2, 2, 3, 38
     - 9,628
     - 0 (E)
     - 92.1 (E)
     - 0.647 (E)
     - 1.04 (E)
     - 3.3
     - 11.93 (E)

Training is the RTL on the model (M) and ends at every corner on both channels with no time-out.
The driver bench gives an outer swing of 387.7 to 414.3 mVppd into 100 Ω, a common mode of 0.835
to 0.968 V, a level mismatch ratio of 0.9766 or more and a CMFB phase margin of 46.6 degrees or
more (E, same run). The strobe delay line steps by 17.1 ps at most at slow and covers 1,038 ps at
fast, and a slicer's residual threshold error after trim is 7.7 mV at most over 20 mismatch samples
a corner (S, clean-clone CI runs at ``b2b4350`` and ``69b3623``). The CI run at ``aa3fa4c`` repeated
every bench on the same circuits with a training whose search points took one clock more, and gave
eyes of 57.7 to 77.8 mV and 0.382 to 0.510 UI on the long channel and 91.8 to 111.3 mV and 0.507 to
0.658 UI on the short one, all without error (E).

Energy
------

The lane's supply energy is counted over the data bits that it carries, with the strobe path
included. It is about 10 pJ/bit against the 20 pJ/bit stretch row. The split below is from the
transistor lanes of the clean-clone CI run at ``aa3fa4c`` (E), each at the codes that its training
chose in that run. The strobe transmitter and receiver serve the whole byte, so a byte of eight
lanes shares their 4.9 to 5.9 pJ/bit.

.. list-table::
   :header-rows: 1
   :widths: 10 12 15 15 15 15 12

   * - Channel
     - Corner
     - Data TX (vdd_tx)
     - Strobe TX (vdd_txs)
     - Data RX (vdd_rx)
     - Strobe RX (vdd_rxs)
     - Total (pJ/bit)
   * - long
     - typical
     - 4.09
     - 3.07
     - 1.24
     - 2.27
     - 10.66
   * - long
     - slow
     - 3.80
     - 2.89
     - 1.11
     - 1.98
     - 9.78
   * - long
     - fast
     - 4.40
     - 3.27
     - 1.39
     - 2.56
     - 11.61
   * - long
     - slow_cold
     - 3.75
     - 2.87
     - 1.09
     - 2.17
     - 9.88
   * - long
     - fast_hot
     - 4.55
     - 3.27
     - 1.42
     - 2.64
     - 11.87
   * - short
     - typical
     - 4.13
     - 3.11
     - 1.24
     - 2.28
     - 10.76
   * - short
     - slow
     - 3.84
     - 2.94
     - 1.11
     - 1.99
     - 9.88
   * - short
     - fast
     - 4.43
     - 3.30
     - 1.39
     - 2.56
     - 11.68
   * - short
     - slow_cold
     - 3.73
     - 2.85
     - 1.09
     - 2.03
     - 9.70
   * - short
     - fast_hot
     - 4.57
     - 3.29
     - 1.42
     - 2.64
     - 11.91

Drawn driver
------------

tx_driver is drawn in Magic from the PDK's device generators by a Tcl script, checked with Magic's
full DRC rules and the PDK's KLayout deck, matched with netgen, and extracted (capacitance only).
Every bench that holds the driver simulates that extraction, with each transistor's fingers merged
into one instance. The other blocks are simulated as schematics with junction areas and estimated
wire loads.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Size
     - 798 x 142 µm (0.113 mm²)
   * - Wiring capacitance on padp and padn (the pads add 200 fF each)
     - 306 and 292 fF
   * - Wiring capacitance on the Gm2 gates
     - 277 and 275 fF
   * - DRC, LVS
     - clean, 193 devices and 15 ports matched
   * - Level mismatch ratio on its own bench (tx_driver alone, 100 Ω and 200 fF a pad)
     - 0.9765 (fast) to 0.9956 (typical), every slew code (E, clean-clone CI at ``3e62080``)

The two MSB units sit either side of the LSB unit, with each unit's tail and Gm1 pair drawn as
like finger arrays in like columns. No dummy fingers are drawn, and the units are not
interdigitated with each other. The pad wiring of about 300 fF a pad, beside the 200 fF of the pads
themselves, slows the driver's edges. The long channel's eyes are 1 to 22% narrower than on the
schematic driver, and the short channel's 9 to 15% (clean-clone CI at ``3e62080`` against
``69b3623``).

Logic
-----

The byte logic trains every lane on the link model. A full training runs eight steps, each with a
time-out: termination calibration, duty search, coarse strobe search, threshold start, slew pick,
threshold refine, fine strobe search and word alignment. A resume runs the termination and duty
steps again, checks the stored codes and searches only around them.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - Logic bench (RTL on the model of the typical characterisation)
     - 0 failures in 11 cases
     - ``tb/logic_bench.py`` on ``d9f7764``
   * - Full training, typical model, long channel
     - 9,226 word clocks
     - ``tb/logic_bench.py`` on ``d9f7764``
   * - Resume after a 45 ps strobe drift
     - 2,021 word clocks
     - ``tb/logic_bench.py`` on ``d9f7764``
   * - Training budget, full and resume
     - 8,850 to 10,550, and 2,030 to 2,120 word clocks by design (20,000 allowed)
     - *Logic*, section Training
   * - Reset test in Icarus
     - 18,210 checks passed, 0 failed
     - ``make reset-test``
   * - Synthesis, eight lanes (Yosys)
     - 59,687 generic cells and 9,891 flops, no latch
     - ``make synth`` on ``d9f7764``

The logic is built so that the deep logic of the checkers, the sequencer and the register block
is off single-cycle paths without moving any step of the training by a clock (*Logic*, section
Timing structure). The flow script takes the RTL through the kit's stock OpenROAD flow on sky130hd,
repairing at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) libraries with a 5% derate
early and late. Its routed run on ``c91db1d``, outside CI, gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Route violations, antenna violations
     - 0, 0
     - 0
   * - Setup slack, slow and fast
     - -0.012 and +1.530 ns
     - 0 or more
   * - Hold slack, slow and fast
     - +0.300 and +0.105 ns
     - 0 or more
   * - Cells, their area, and the die
     - 58,177 cells, 0.623 mm², 1,176 µm square
     -
   * - Run time
     - 92 minutes, 17,680 CPU s, 4.6 GB
     -

Setup at the slow corner misses by 12 ps on the checker's balance step. The step is now taken as one
biased count (``d9f7764``), which has not yet been through the flow. The flow stays out of CI while
its run takes longer than CI allows.

Not met
-------

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Row
     - Best figure
     - Reason
   * - Model agreement with the transistors, eye height, at most 20%
     - 29.6% at slow and 21.4% at slow_cold, 3.1 to 15.2% elsewhere (M against E)
     - MSB-only and LSB-only transitions are not scaled full steps near the top of the TX edge.
       A study with plane steps gave 6.5% at slow_cold, but costs characterisation time.
   * - Strobe duty error with mismatch, at most 10 ps
     - 0.64 to 29.2 ps over 10 samples a corner, 7 of 50 searches ending at code 0 (E)
     - The duty comparator's own trip moves by -17 to +29 ps over the corners and mismatch, and the
       trim does not cover the spread at slow and slow_cold.
   * - Flow: route violations, setup and hold slack at slow and fast with 5% derate, derate and
       period
     - setup -0.012 ns at slow, every other flow row met (routed run on ``c91db1d``, outside CI)
     - The checker's balance step misses by 12 ps. The flow's run of 92 minutes keeps it out of
       CI, which must end within 90.
   * - Long-channel transmit-pad eye at every slew code, at least 0.8 of code 0's (goal)
     - 0.768 at code 7 at fast (E)
     - Gm2's late current is lost from the early-sampled main cursor of the long channel, which
       trains at slew code 0 at most corners.

These rows stand in the pending list that CI prints, with their attempts. No release is cut while a
binding row stands there unless analysis and three recorded attempts show it out of reach, which is
not yet recorded for any of them. The blocks also miss some of their own budgets: three slicers kick
the CTLE by 6.0 mV at slow against 5 mV, the slicer resolves 2 mV in 482.6 ps at slow_cold against
400 ps, and one channel's characterisation takes up to 382 CPU s against 300.

Plots
-----

.. figure:: plots/channel_loss.png

   Insertion loss of the two channels (channel model, ngspice AC).

.. figure:: plots/eye_long_typical.png

   Slicer-input eye, long channel, typical corner (transistor lane, clean-clone CI at ``9962a5e``).

.. figure:: plots/eye_short_typical.png

   Slicer-input eye, short channel, typical corner (transistor lane, clean-clone CI at ``9962a5e``).

.. figure:: plots/bathtub_long_typical.png

   Bathtub of the trained codes, long channel, typical corner (model, clean-clone CI at ``9962a5e``).

.. figure:: plots/training_long_typical.png

   Codes of lane 0 during training, long channel, typical corner (RTL on the model, clean-clone CI at ``9962a5e``).

.. figure:: plots/layout_tx_driver.png

   The drawn tx_driver, 798 x 142 µm.
