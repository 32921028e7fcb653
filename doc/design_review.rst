Design review
=============

The plan was reviewed before any design work, against the specification and the locked limits
alone. Each finding below came with a failing case and was recomputed before it was accepted, and the
plan was fixed for every one. A second reading of the plan added cases S1 to S5. No limit of the
specification was eased for any of them.

A row marked *pending* names a run that does not exist yet. Its key stands in ``signoff/pending``.
Figures name the run that made them and whether they come from the schematic or the model.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gm2 takes its gates from the pads, so a Gm2 pair that saturates at the inner levels
       (±66.7 mV) squeezes them. A weak-inversion Gm2 with a quarter of the MSB tail gave RLM 0.76
       at 125 °C against 0.92.
     - high
     - Bridge units with a degenerated, near-linear Gm2 on a shared tail. The slew code moves tail
       current from Gm1 to Gm2, so the total is fixed. RLM is held to 0.95 at every code.
     - ``driver`` bench, rows swing and level_mismatch at every slew code and load, goal
       ``driver.rlm >= 0.95``. At typical RLM is 0.955 to 0.9996 and the swing 393 to 404 mVppd over every code and load
       (schematic). RLM is 0.934 at fast, so the goal is *pending* there.
   * - R2
     - One predriver sized for the MSB load switched the LSB about 17 ps early, so the pad headed
       the wrong way before it turned.
     - medium
     - A predriver unit for each bridge unit (two MSB, one LSB, three for the strobe).
     - ``driver`` bench figure ``skew_ps``, goal below 10 ps. At typical the skew is within ±1.8 ps, and within 3.2 ps at every corner (schematic). An
       unbiased predriver unit balances the LSB serializer output, which led by 8 ps.
   * - R3
     - At slow_cold with the pads at 0.825 V an NMOS CTLE pair leaves 0.08 to 0.13 V for a tail
       that needs 0.15 V.
     - high
     - A compensated resistive level shift toward VDD puts the pair's gates near 1.05 V.
     - ``ctle`` block bench figure ``tail_margin_mv`` with the pads forced to 0.825 V: 147 mV at
       typical, 86 mV at slow_cold (schematic). Lane rows at slow_cold on trained codes.
   * - R4
     - The 1 GHz strobe reaches strobe_rx as a slow sine, so each mV of offset moves the edges apart
       by about 2.8 ps.
     - medium
     - The strobe passes a CTLE like the data's before strobe_rx.
     - Row strobe_duty with mismatch. *Pending*: the ``strobe`` bench is not built.
   * - R5
     - A delay range of one UI splits a window at the ends of the range, and the search centres
       25 to 83 ps off.
     - high
     - A 7-bit segmented delay line of at least 900 ps at fast (the project aims at 1,020 ps, see
       S4) with at most 20 ps a step at slow. Only windows closed on both sides count.
     - ``delay_line`` bench rows and goals. Range 1,432 ps at typical and 1,038 ps at fast, largest step 17.0 ps at slow, smallest
       5.6 ps at fast (schematic). Logic bench case ``strobe_phase``: windows near each end of the
       delay range, each found closed on both sides (RTL on the model).
   * - R6
     - Picking the slew code first, on the outer pattern, returns the fastest code on the short
       channel, and thresholds centred on restricted patterns carry an ISI bias.
     - high
     - Restricted patterns only give a start. The slew pick runs after them on full PRBS from a
       lowest allowed code, and thresholds are refined on full PRBS. The lowest allowed code on each
       channel comes from the characterisation at the corner: the fastest code whose -3 to +3 step
       at the receiver pads overshoots by at most 8% (the overshoot row's 10% less 2 points), or
       else the one that overshoots least (``LinkModel.lowest_slew``, printed as ``lowest_slew``).
     - Logic bench cases ``long_channel`` and ``short_channel``: training ends with no time-out and
       full PAM4 PRBS is error-free on every lane (RTL on the model). The ``lane_long`` and
       ``lane_short`` benches run on trained codes, and ``lane_short`` holds -3 and then +3 for
       12 UI each after its PRBS and prints ``overshoot_pct`` at the receiver pads.
       ``tests/test_link.py`` and ``tests/test_lane.py`` check the overshoot readings and the
       lowest code on steps of known overshoot.
   * - R7
     - With an open source, an 85 Ω termination makes the far end settle 7.9% high for one round
       trip on the short channel at fast.
     - medium
     - rx_term has a 3-bit trim set by zq_cal against the bench's precision resistor.
     - rx_term trim per code (scratch runs of the RX front end): the middle code gives 99.8 Ω at
       typical and some code lies within ±2.5% at every corner tried. zq_cal and the overshoot row
       are *pending*.
   * - R8
     - A 30 mV eye leaves no room for DAC step, resolution, kickback and model error.
     - high
     - Design target 45 mV a eye, kickback of three slicers below 5 mV, the lane's codes from a
       model run with its own slicers.
     - Row eye_height from ``lane_long``. At typical the worst eye is 93.5 mV with 0 errors in 136 symbols (schematic). Other corners
       wait for trained codes. Slicer kickback from the ``slicer`` block bench.
       Kickback of three slicers with split decisions is 4.3 mV at typical in the ``slicer`` bench
       (schematic).
   * - R9
     - At a 0.3 UI eye the stated jitter and centring leave 0.12 UI against the 0.15 UI row.
     - high
     - Margin read as twice the distance from the trained phase to the 1e-12 edges, design eye
       width 0.4 UI.
     - Row eye_width from ``lane_long`` on trained codes, read at the slicers' thresholds (R13),
       and row timing_margin from the ``model`` bench at every corner (model estimate).
   * - R10
     - Each lane bench repeats the characterisation, so the CPU budget left out ten runs.
     - medium
     - A lean characterisation and a CPU figure printed by every command bench.
     - ``model`` and ``lane_long`` print ``cpu_s``, ``peak_rss_mb`` and the characterisation's own CPU.
       The characterisation took about 25 CPU minutes for the long channel; with gmin stepping left
       out, KLU kept after each reset and a 38-code line sweep it takes 655 to 987 CPU s at the five
       corners in one clean-clone CI run and 945 to 1,251 in the next, against 3 minutes planned,
       and a lane run 1,791 to 2,637 CPU s (5.6 to 8.2 s a bit). The two CI runs took 3,761 and
       4,316 s on 8 cores. Both misses are listed in ``signoff/pending``.
   * - R11
     - The CMFB was to be checked on about 1 pF, while the lines add about 15 pF (short) and
       36 pF (long) of common-mode load.
     - medium
     - The driver bench also runs with each channel's common-mode load, and the CMFB is
       compensated for both.
     - ``driver`` bench figures ``cmfb_pm_deg`` and ``vcm_v`` on each load. At typical the phase margin is 48 to 58° and vcm 0.918 to 0.924 V on the three loads, and
       the margin is at least 46° at every corner (schematic). vcm misses at fast_hot (*pending*).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At slow_cold the pads may sit at 0.835 V. Gm2's gates on the pads then have almost no
       overdrive, Gm1 keeps the current, and the slew code does nothing while swing and RLM pass.
     - high
     - Gm2's gates are lifted about 0.24 V above the pads by a current source into a series
       resistor, at unity gain, so Gm2 keeps its overdrive. A small capacitor on the gate node delays
       Gm2 by about 60 ps, which is what slows the edge.
     - ``driver`` bench: the 20-80% edge rises with the slew code from 126 to 160 ps at slow_cold
       and from 107 to 143 ps at typical, with gm2_share from 0 to 0.75 (schematic).
   * - S2
     - The PRBS checker is self-synchronising, so every symbol-slip position scores zero errors and
       word alignment stops at the first. A 32-bit word can arrive split across two words.
     - high
     - A marker pattern sent in the same word on all lanes sets each lane's slip and FIFO delay.
       Fixed user words are then checked across the byte from every divider start phase.
     - Logic bench case ``word_alignment``: user words arrive on every lane from each of the eight RX
       divider start phases (RTL on the model).
   * - S3
     - rx_term's NMOS trim switches have only about 0.86 V of gate drive at slow_cold, so the
       termination could stay near 114 Ω.
     - medium
     - Each trim switch joins a p and an n segment and carries only differential current, and the
       switches are sized for slow_cold. Gates above vdd and a zq replica at vdd/2 wait for zq_cal.
     - A design sweep of every code gave 102.5 Ω at code 7 at slow_cold and 99.8 Ω at code 4 at
       typical (schematic, scratch deck, not a committed bench). Boosted gates and the 95 to 105 Ω
       goal at every corner are *pending* with zq_cal.
   * - S4
     - At fast on the short channel a 900 ps range can miss every window closed on both sides.
     - high
     - The range goal at fast is two UI plus two steps (1,020 ps). The logic bench will sweep the
       initial strobe phase over a full UI.
     - ``delay_line`` goal ``range_ps >= 1020``. Logic bench case ``strobe_phase`` sweeps the initial
       strobe phase over a full UI.
   * - S5
     - A lane stuck at -3, or a threshold above +3 during training, gives all-zero bit planes, which
       a PRBS7 checker scores as error-free.
     - high
     - Seven zeros in a row in a plane under test count as an error, since PRBS7 never has them.
       A stuck-at-zero lane joins the logic bench.
     - Logic bench case ``stuck_lane``: the held lane counts errors on every word and does not pass
       (RTL on the model).

Findings on the first lane
--------------------------

The first lane was read netlist by netlist, and its raw waveforms were measured again at typical,
slow and slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - thr_dac's fine units were about 300 kΩ into 1.8 pF, so a one-code step took about 2.7 µs
       (340 word clocks) to settle. Training would blow its budget or read stale thresholds.
     - high
     - A coarse string of 25 µA shared by both outputs, a one-hot decoder that picks the segment
       with one wide PMOS at each end of the fine string, fine strings of 8 units of 13.1 kΩ, and
       0.52 pF of decoupling. The range is about ±200 mV at slow_cold (see C2). The model takes the
       DAC's step response from the characterisation, and train_seq waits SETTLE word clocks after
       every code change (see C4).
     - ``thr_dac`` bench at five corners: a one-code step settles to a quarter step in 18.5 to
       38.5 ns (goal 100 ns), ripple from the clocked slicer 0.56 to 0.81 mV, 25 µA at typical
       (schematic). The ``slicer`` bench at typical gives the same resolution (298.9 ps) and
       kickback of three slicers (4.28 mV) as with the old DAC. The logic bench trains on a model
       with the DAC's settling.
   * - R13
     - eye.pam4_eyes let the threshold move with the phase, so the outer eyes of the typical lane
       read 0.64 UI where a slicer at their vertical centre sees 0.23 UI.
     - high
     - The width is read at one fixed threshold, the slicer's trained threshold (the DAC table and
       the slicer's nominal offset), each phase at its own slicers' thresholds, with the narrower
       reading standing. Without a trained code the eye's vertical centre is used. The plot marks
       the span at that threshold.
     - ``tests/test_measure.py``: a tilted eye whose middle eye is open for 1 UI at a moving
       threshold and 2/3 UI at 0 V, the span moving 0.1 UI with a 20 mV threshold shift and the
       other way for the opposite tilt. On trained codes the lane reads 0.457 to 0.542 UI at the
       five corners (``lane_long``, schematic, clean-clone CI at ``b2b4350``).
   * - R14
     - The lane deck had no ``save``, so ngspice kept about 7,600 nodes: 4.4 to 4.8 GB a run.
     - high
     - The lane and characterisation decks save only the vectors they write. Every command bench
       prints ``cpu_s`` and ``peak_rss_mb``, and CI runs the sign-off with eight jobs. The lane
       prints ngspice's time points, rejected steps, Newton iterations and equations, and the
       lane and the characterisation share a 10 ps step limit (see the failure note on lane CPU
       time).
     - Every lane run held 2.19 to 2.23 GB with the ``save`` (``lane_long``, schematic, five
       corners in each clean-clone CI run with eight jobs).
   * - R15
     - The fixed strobe code sampled outside the eye at slow and slow_cold, because the strobe
       path's insertion delay moves by a good part of a UI over the corners.
     - high
     - The characterisation measures the absolute delay from the strobe's RX pads to the slicer
       clock at every delay code at the corner, the model places the sampling phase from it, and the
       lane runs on the codes that training finds on that model.
     - ``lane_long`` prints ``clock_phase_error_ps``, the model's clk edge at the trained code
       against the lane's clk edges, with a goal of ±50 ps: -0.8 to 4.5 ps at the five corners
       (clean-clone CI at ``b2b4350``, schematic). The prbs rows run on trained codes, with no
       error at any of the five corners.
   * - R16
     - strobe_rx's feedback resistors were 20 kΩ and 40 kΩ, though meant to match.
     - medium
     - Both are 20 kΩ.
     - ``delay_line`` bench at typical: steps 9.7 to 12.5 ps, range 1,432 ps, duty error 3.2 ps
       (schematic). The ``strobe`` bench with mismatch is *pending*.

Changes to the plan made while building
---------------------------------------

- delay_line has a complementary output (``outb``) from a phase splitter at its end, so the odd-phase
  slicers and the RX dividers get clkb without a gate in a level.
- thr_dac is a two-step resistor string. A coarse string is shared by both outputs, a one-hot
  decoder picks the segment, and a fine string for each output is switched across it (R12).
- An unbiased predriver unit loads the LSB serializer output like the MSB one.
- demux4 has a retiming latch at its input (port ``ck1``). The even phase holds it opaque while clk is
  high, for hold at the ck2 edges, and the odd phase holds it open. ck2 is buffered inside the demux.
- Gm2's gates are lifted by a current-source level shift at unity gain instead of a resistive divider.
- strobe_rx's feedback resistors are equal (R16).
- The PRBS checker checks each half-rate phase on its own, because PRBS7 decimated by two is the
  same sequence, so the strobe and threshold searches run before word alignment.
- Eye widths are read at one fixed threshold (R13).

Review of the changes to the plan
---------------------------------

The changes above were reviewed against the specification and the plan alone, by a reviewer with
no part in them, who worked concrete cases through them. Changes 3 to 6 of the list were read but
not simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At the eye's vertical centre the typical lane's bottom and top eyes are 0.243 and 0.255 UI
       wide, below the 0.3 UI row, and the lane read the width without the slicers' thresholds.
     - high
     - The lane reads the width at the trained thresholds (R13). The README no longer claims the
       eye rows at every corner.
     - ``lane_long`` at every corner on trained codes. Rows that miss stand in
       ``signoff/pending``.
   * - C2
     - The DAC reached only +155 mV at typical and +147 mV at slow_cold, while the top eye of the
       long channel reaches +167 mV, so the search found no upper edge and trained the top slicer
       8 mV low.
     - medium
     - The coarse segments grew against the end resistors at the same current: about ±200 mV at
       slow_cold, 6.1 to 7.0 mV a step.
     - ``thr_dac`` bench: -201.7 to +196.2 mV at slow_cold, -212.8 to +206.9 mV at typical,
       monotonic at every corner (schematic).
   * - C3
     - The ``delay_line`` bench ended each code's run 1.35 ns after the last delay, but at
       slow_cold the measured limiter edge leaves at 1.34 ns, so the output edge fell past the end
       and the rows failed there.
     - medium
     - Each run lasts 1.8 ns past the last delay.
     - ``delay_line`` at slow_cold: step 10.7 to 16.5 ps, range 2,002 ps (schematic).
   * - C4
     - A search can move a threshold by 32 codes, which needs 139 ns at slow_cold, while the
       20-word-clock settle wait left about 115 ns before the first counted symbol.
     - low
     - SETTLE is 26 word clocks by default.
     - Logic bench on the model with the DAC's settling; training_word_clocks from the ``model``
       bench.

Findings while closing the corners
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The CMFB phase margin was inferred from a common-mode step through a second-order model,
       which gave 46.6 to 53.5 degrees. Measured in AC, the same circuit had only 27 to 36 degrees
       on the fixture at slew code 0.
     - medium
     - The driver bench measures the CMFB loop gain in AC by Tian's injection at the metal link
       from cm to cmg (Rcbrk, the slice's only res_generic_m1), which the extracted layout keeps as
       a device. One altermod opens the link in all three copies, and the bench's own resistor takes
       its place at the resistance that a 1 µA injection reads across it. The loop is measured on the
       fixture and both channels' common-mode loads, at codes 0 and 7. The compensation became 24 pF
       with 250 Ω.
     - ``driver`` bench: 46.0 to 51.1 degrees at typical, slow and fast, 42.5 at slow_cold on the
       fixture and 44.5 at fast_hot on the long load, both at code 0, against the 45-degree goal
       (schematic, *pending*). ``tests/test_driver_bench.py`` checks the loop-gain reading on
       stand-in loops of known margin.
   * - R18
     - On the short channel at typical with boost 0, slew code 7 closed the eye at the TX pads
       (25 to 47 mV against 111 to 119 mV at code 0, 37 symbol errors), because about 70% of each
       unit's tail then arrives through the delayed Gm2 path.
     - high
     - Mended with R19: Gm2's share and delay were rescaled so that its late current lowers the
       short channel's ringing instead of closing the eye.
     - ``driver_channel`` transmit-pad eyes at every code on both channels, with goals of 0.8 of code
       0's: 1.00 to 1.08 on the short channel and 0.82 on the long channel at typical (schematic).
       The long channel's 0.77 at fast is *pending* (slew_pad_eye_long goal).
   * - X1
     - Crossing ss, 1.71 V, -40 °C, res and cap low: strobe_rx gives no clock. Its first inverter
       swings 0.50 to 1.04 V and the keepers hold the squaring node low, so every delay_line row
       fails.
     - high
     - Not mended in this work (*pending*, crossed_strobe_rx).
     - ``make crossed``, ``delay_line`` at slow_rc_low_cold (schematic).
   * - X2
     - Same crossing: the driver's common mode falls to 0.815 V on the long load at code 7.
     - medium
     - The code-following top cells sat behind a 2 µm switch with 30 mV of saturation margin at
       code 7. The switch is 6 µm and the predriver's output level 45 mV lower.
     - ``driver`` at slow_rc_low_cold by ``signoff sim`` in the crossed configuration: 0.834 V
       (schematic).
   * - X3
     - Same crossing: the slicer resolves 2 mV in 487 ps against its 400 ps budget.
     - medium
     - Not mended (*pending*, crossed_slicer_resolve).
     - ``make crossed``, ``slicer`` at slow_rc_low_cold (schematic).
   * - X4
     - The CMFB phase margin misses its 45-degree goal at three crossings (36.3, 44.7 and 43.5
       degrees), as at slow_cold and fast_hot (R17).
     - medium
     - A 16 µm CMFB pair in place of 30 µm moves the sense pole up. One crossing still misses
       (*pending*, crossed_cmfb_margin).
     - ``driver`` by ``signoff sim`` at every crossing of the crossed configuration on the final
       driver at ``05bfc82`` (schematic): 44.4 degrees at ss, 1.89 V, -40 °C, res high, and 47.5 to
       54.3 at the other five crossings.
   * - X5
     - Crossing ff, 1.89 V, 125 °C, res and cap high: the old driver's common mode was 1.005 to
       1.015 V.
     - medium
     - The matched Gm2 lift sources and CMFB mirror (see the failure notes).
     - ``make crossed``, ``driver`` at fast_rc_high_hot on the new driver: 0.958 to 0.962 V.
   * - X6
     - Unstated: a 200 kΩ reference shunt to vdd lifts the outer swing over its limit; long-channel
       codes trained at 27 °C fail at 125 °C.
     - medium
     - Datasheet, README and logic notes state both.
     - Extracted-driver and lane runs outside CI.

Review of the trained slice
---------------------------

The slice as landed after the corners work was read netlist by netlist, and the logic and model
file by file, by two reviewers with no part in it, who measured the driver's output admittance in AC
and ran a held-out channel through training and the lane. Each finding came with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The slew code turned the driver into a negative conductance. Into 100 Ω and 200 fF a side at
       typical, its own differential output conductance was +0.04 mS at code 0 and -2.7 mS at code 7
       at 10 MHz (-1.8 mS at 500 MHz), so a returning wave was reflected at the near end by up to
       1.7, the receiver-pad overshoot on the short channel rose with the code (4.3% to 8.8%) and code
       7 closed the transmit-pad eye. Training picked code 0 in nine of ten lane runs.
     - high
     - Code 7 moves 18% of each unit's tail to Gm2 in place of 70%, the degeneration is 3.8 kΩ a
       weight, and each code bit switches 160, 320 or 640 fF of MIM capacitance onto Gm2's gates,
       which puts Gm2's pole near 100 MHz at code 7. From 500 MHz up every code now reflects less
       than code 0. The follower switch is 6 µm and the predriver's output level 45 mV lower, and a
       16 µm CMFB pair brings its phase margin over 45 degrees at every corner.
     - ``driver`` bench: output conductance at the four levels and five frequencies, near-end
       reflection and settling at every code. ``driver_channel`` bench: round-trip echo, transmit-pad
       eyes on both channels and receiver-pad overshoot on the short channel at every code. In
       the clean-clone CI run at ``9962a5e`` (schematic) the best code lowers the short channel's
       overshoot to 0.03 to 1.04% from 2.1 to 9.4% at code 0 at the five corners, with its
       transmit-pad eye at 0.84 to 1.13 of code 0's. The long channel's eye falls to 0.77 of code
       0's at code 7 at fast and 0.78 at slow_cold (*pending*, slew_pad_eye_long goal). Training
       scores the strobe window, where the short channel's codes tie at four corners, so it keeps
       code 0 there and picks code 1 at fast_hot, and its overshoot at the trained code (3.7 to
       5.6%) meets the 10% row. ``tests/test_driver_bench.py`` checks the admittance, echo,
       settling, eye and overshoot readers on stand-ins.
   * - R20
     - The characterisation built every slew code's pad step and the strobe front with rx_term at
       code 4 and scaled the model to the trained code by the ratio of resistances. Code 4 is
       82.9 Ω at fast and 115 Ω at slow, while training sets about 99 Ω, and the far end's
       reflection changes the step's shape and not only its height.
     - high
     - The termination deck runs first, ``calibrated_trim()`` repeats training's termination step
       on its table, and every receiver of the characterisation sits at that trim, which the file
       stores with the channel's responses. The model refuses a trim without responses, and the
       ``model`` and lane benches characterise again and train once more where training commits
       another trim.
     - ``model`` bench, schematic: on the old slew section trim 4 (97.9 Ω) at typical gave 0.282 UI
       as before, and trim 1 (99.3 Ω) at fast 0.266 UI where rx_term at code 4 gave 0.130. On the
       final driver the margin is 0.226 to 0.266 UI at the five corners (clean-clone CI at
       ``9962a5e``), and timing_margin is met everywhere. The calibration rule, the file's trim, the refusal and the second training are
       checked in ``tests/test_characterise.py`` and ``tests/test_link.py``.
   * - R21
     - The long channel's lane made 2 errors of 136 at slow_cold, both an odd-phase +1 after a -1
       read as +3: a new MSB captured with an old LSB, so the LSB path misses setup there.
     - high
     - The slow_cold lane's receiver was replayed from the pad and strobe waveforms of the
       clean-clone CI run at ``5ff17ee``, at delay codes 26 and 58, and its decision path from the
       replay's slicer input and clocks. At delay 58 on the trained thresholds the old circuit read
       an odd +1 after a -1 as +3, as the erring run did. The falling LSB reached demux4's
       rising-edge stage, whose first node rises through two series PMOS, 20 to 99 ps ahead of
       ck2, where that stage needs 84 to 106 ps at ss and -40 °C. Taking the inverted middle
       decision from the slicer's qb was tried and dropped, because it made the opposite step
       (+1 to -1) late. ck2 now reaches the demux stages through four more inverters (about
       130 ps later at slow_cold), and the decoder's LSB pull-ups are 3 µm.
     - Replay at delay 58: no error, least odd LSB lead 237 ps (81 ps before). ``rx_decision``
       small-overdrive case (±20 mV around the middle threshold, clk high 531 ps as in the replay,
       the odd +1 after -1 on both ck2 edges): 0 errors in 60 or 66 symbols at the five corners
       and the six crossings, against 5 errors of 60 at slow_cold before; stretch row
       ``small_overdrive_errors``. ``prbs`` at slow_cold in CI.
   * - R22
     - slicer_trim misses at fast (24.7 mV against 12), with an offset sigma of 35 to 41 mV that the
       latch and reset PMOS dominate and a DAC centre that does not follow the CTLE's output.
     - high
     - The estimate was wrong. Mismatch on one device group at a time at fast (20 samples, the
       other devices on the kit's models with mismatch off) gave 31.0 mV rms from the input and
       reference pairs, 14.6 mV from the latch NMOS and at most 1.4 mV from any other group,
       against 37.8 mV with every device. Pairs of w 3 l 0.3, each with its own tail, gave an
       offset sigma of 12 to 14 mV but doubled the slicer's kickback (7.3 mV at slow), and the
       model's kickback of 6.0 mV took timing_margin at slow to 0.139 UI in the clean-clone CI
       at ``2b0044a``. The pairs are now w 2.5 l 0.25 with a tail each and dummies scaled to their
       gate area. thr_dac's string is three resistors in parallel with 1.56 pF of decoupling to
       hold its ripple against the larger reference pair. A DAC centre that follows the CTLE was
       dropped, because a tap on the slicer inputs would load the CTLE with a few kΩ. The two
       tails keep a DAC millivolt worth 0.92 (fast) to 1.07 (slow) input millivolts, against 0.89
       to 1.15 (measured with the w 3 pairs).
     - ``slicer_residual`` in CI, 20 samples at each corner. With the w 2.5 pairs: 6.84 mV at
       worst at fast (``signoff sim``, schematic), and the model's margin at slow 0.210 UI
       (``model`` bench, work tree). With the w 3 pairs: 6.93 mV at worst over the five corners.
       ``dac_settle`` and ``dac_kickback`` are met. The slicer's own kickback is 6.03 mV at slow
       against its 5 mV budget (*pending*, ``slicer_kickback``).
   * - R23
     - The strobe's duty error reaches 27.5 ps at typical against 10, and nothing corrects it.
     - high
     - A duty trim that training sets (C6): duty_trim steers a binary current (about 0.4 µA a
       unit) between strobe_rx's AC-coupled inverter inputs, code 8 at power-up. duty_sense
       integrates a local copy of clk over two strobe periods into 200 fF and decides in a
       StrongARM. dhi is valid 16 ns after a code change. Training step 2 searches the code on dhi
       through a synchroniser, reading it 40 ns after each change, and the model answers dhi from
       clk's characterised duty at codes 0, 8 and 15. A skewed-inverter trim ahead of the delay
       line was dropped, because its code 8 gave +27 ps at typical and +109 ps at the R24 crossing.
     - ``strobe_duty`` in CI with 10 samples at each corner. In work-tree runs at ``f25d114``
       (schematic) it holds at typical (9 of 10 samples at 0.44 to 7.17 ps) and fast_hot, and
       misses at slow, slow_cold and fast by up to 22.1 ps, because the comparator's own trip moves
       from -17 to +29 ps over the corners and mismatch (*pending*,
       ``savrel:spec:strobe_duty``). The logic bench's duty_stuck case checks both end codes and
       the status bit.
   * - R24
     - strobe_rx gives no clock at ss, 1.71 V, -40 °C with res and cap low.
     - high at that crossing
     - The gain-stage tails mirror a res_high_po replica, so the swing follows the ratio of two
       resistors, and the self-biased and squaring inverters are 2/4 µm with keepers of l 0.5.
     - ``delay_line`` at that crossing (``signoff sim crossed/savrel.toml``): steps of 12.3 to
       16.1 ps and a range of 1,630 ps, every row met, where there was no clock before.
   * - R25
     - One lane without a marker leaves the whole byte unaligned, because each retry of the
       alignment step clears every lock and FALLBACK then names all eight lanes.
     - medium
     - After the last pairing the lanes that locked are committed and FALLBACK names only those
       without a marker. The step retries only when no lane locked.
     - Logic bench ``word_alignment``, which ends with lane 5 stuck at zero and the odd phase a
       word late: FALLBACK reads 0x2000, and the other seven lanes commit the same alignment as
       with every lane present. The RTL before the fix gave 0xff00 in that case.
   * - R26
     - A termination calibration whose comparator never flips keeps the register's trim (about
       119 Ω at slow) where the answer is an end code.
     - medium
     - A sweep with no flip commits code 7 if the comparator stayed high and code 0 if it stayed
       low, and still sets the status bit. The characterisation's calibration does the same.
     - Logic bench ``zq_stuck``: held high commits code 7, held low code 0, each with the status
       bit, after one sweep (233 of 512 word clocks). Before the fix the trim stayed at 4 and the
       step ran to its time-out.
   * - R27
     - The lane read each eye's height at the phase of its largest opening. On the model's
       noise-free waveform of the typical lane's symbols the heights at the trained clk phase were
       80.7, 75.1 and 86.3 mV against 104.3, 101.8 and 114.9 mV at the best phase.
     - medium
     - Each eye's height is read at the lane's own clk and clkb rising edges, each symbol at the
       edge of the clock whose slicers decide it, and the smaller of the two clocks' readings
       stands. The best-phase height is printed as ``eye_height_best_mv``. The eye plot marks both
       sampling phases and draws the height bars there.
     - ``lane_long`` and ``lane_short`` ``eye_height_mv``. ``tests/test_measure.py`` reads a
       raised-cosine PAM4 eye whose height at phase φ is 133.3 (2 cos πφ - 1) mV at clk +0.1 UI and
       clkb -0.2 UI (120.3 and 82.4 mV against 133.3 at the best phase), with the lower reading
       winning in both orders and with the phases' symbols swapped, and fails on a missing, idle,
       garbled or shorted clkb. In the clean-clone CI run at ``9962a5e`` (schematic) the heights at
       the clock edges are 60.5 to 79.6 mV on the long channel and 82.6 to 104.7 mV on the short
       channel, against 72.9 to 84.4 and 105.6 to 114.0 mV at the best phase.
   * - R28
     - The mismatch rows ran only outside CI, and CI had no room for them: 15 characterisations of
       615 to 1,054 CPU s and ten lane runs of about 1,500 CPU s beside about 10,000 CPU s of
       mismatch samples.
     - high
     - The characterisation and the lane job are cut first (C9). ``slicer_trim`` and ``strobe``
       are now benches of ``signoff/savrel.toml``, and the outside configuration is gone. A
       slicer_trim sample ends at its third decision and costs 5.7 to 10.4 CPU s. A strobe sample
       keeps the TX strobe driver, the long channel and rx_strobe, with the slicers and data
       front as their pin loads, and searches in one run with stop and resume, but costs 81 to
       182 CPU s against 60 (*pending*, ``strobe_cpu``).
     - The clean-clone CI wall time and each bench's ``cpu_s`` in the README.

Review of the changes for the trained slice
-------------------------------------------

The fixes planned for R19, R20, R23, R27 and R28 were given, with the specification, to one
reviewer with no part in them, who worked numbers through them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C5
     - A bound on the near-end reflection alone (1.2, so -0.91 mS) would leave Gm2 at most about 9%
       of a step and take the swing under 360 mVppd beyond about 14% of the fast drive, while at DC
       the trimmed far end reflects at most about 0.026: the ringing comes from the band where the
       far end reflects.
     - high
     - The codes are judged by the round-trip echo from 10 MHz to 3 GHz on each channel's load (the
       near-end reflection times the reflection seen into the loaded channel), by the short
       channel's receiver-pad overshoot and by the transmit-pad eyes. The negative conductance is
       left at low frequency, where the echo is small (0.04 on the short channel at 10 MHz at code
       7), and removed above 500 MHz. The 20-80% edge ratio goal of 1.1 is dropped, because the
       delayed Gm2 current now shapes the settling and not the first 80% of the edge (1.008 to 1.062),
       and the top Gm2 share is held under half (0.19 to 0.21) instead of over it.
     - ``driver_channel`` goals: least overshoot of codes 1 to 7 at most half of code 0's, and
       transmit-pad eyes at least 0.8 of code 0's on each channel. ``driver`` stretch row
       gm2_share_top at most 0.5.
   * - C6
     - A continuous duty loop through strobe_rx, the delay line and the splitter would settle in 30
       to 60 ns, which every strobe sample and lane run would pay.
     - high
     - A trim that training sets, so the lane run pays nothing. The training step costs 41 word
       clocks, and the characterisation reads clk's duty at codes 0 and 15 in its strobe run
       (about 45 to 63 CPU s more a channel).
     - ``lane_long`` at typical ran with the trained duty code 7 and made no error (work tree at
       ``bc9f958``). ``strobe_duty`` and ``strobe_cpu`` stay *pending*.
   * - C7
     - A calibration that times out commits a trim at which the model holds no channel, and
       scaling by the resistance ratio is what R20 removed.
     - medium
     - The committed typical characterisation carries the channel at all eight trims
       (``--all-trims``), the model refuses a trim that it has no response for, and the ``model``
       and lane benches characterise the channel again at the trained trim, and train once more,
       where it differs from the characterised one. A second difference fails the bench.
     - ``tests/test_link.py`` (an unknown trim refused, the right trim's response used where several
       are held), ``tests/test_characterise.py`` (each deck at the bench's trim, all trims in
       folders of their own, ``prepare()`` when the trims agree, differ once and differ twice,
       with the characterisation stubbed), ``tests/test_logic_bench.py`` (the logic bench refuses
       a file that lacks a trim). The timed-out calibration itself keeps the register's trim in the
       logic today, so the end code of R26 is still *pending*.
   * - C8
     - Heights read at the clock edges would carry the model's clock placement into
       ``model_error_pct``: 2.5 to 4.7 ps of edge error on flanks of 0.5 to 0.8 mV a ps would
       read 18 to 22% at slow and slow_cold.
     - medium
     - The model's heights are read at the lane's own clk and clkb instants, moved into the model's
       time base by the difference of the two latencies, so each instant keeps its place within
       its symbol. The edge placement is judged by ``clock_phase_error_ps`` alone.
     - ``tests/test_lane.py``: a model waveform on another latency reads 0.02%, and with the
       model's instants put 10 ps late the model reads 91.8 mV against the lane's 82.4 mV (11.4%),
       as the shifted raised-cosine eye gives. ``lane_long`` ``model_error_pct`` at every corner:
       3.7 to 13.0% at typical and the ff corners, 31.9% at slow and 27.4% at slow_cold in the
       clean-clone CI run at ``a1eb679``, with the lane's aggressor in the model's reading (17.6,
       39.6 and 50.9% at typical, slow and slow_cold without it at ``9962a5e``). The model still
       misses the lane's middle eye at slow and slow_cold (*pending*,
       ``savrel:spec:model_agreement``).
   * - C9
     - The CI budget held only with every cap met and nothing added: ten lane jobs of 2,000 to
       2,900 CPU s on eight slots run in two rounds, so the lanes alone took about 80 minutes.
     - high
     - A lane job is capped at 1,500 CPU s, one channel's characterisation at 300 and the
       transistor lane near 1,000. The channel deck takes one operating point a slew code (8 in
       place of 32, the other levels by symmetry), and the line sweep starts sooner and keeps a
       shorter margin after each edge. Both caps are still missed in part (*pending*,
       ``characterise_cpu``, ``lane_cpu``).
     - ``cpu_s`` printed by every command bench, tabled in the README. Clean-clone CI at
       ``9962a5e``: lane jobs 1,151 to 1,671 CPU s (only ``lane_long`` at fast over 1,500),
       characterisation 260 to 409 CPU s for one channel, transistor lane 864 to 1,239 CPU s, and
       CI 3,092 s (52 minutes) on 8 cores. With the drawn driver (its fingers merged into one
       instance each) and both configurations, clean-clone CI at ``3e62080``: lane jobs 809 to
       1,244 CPU s and 2.33 GB, characterisation 190 to 382 CPU s, CI 3,438 s (57 minutes).
