Logic
=====

The byte logic serves eight data lanes and one forwarded strobe. It runs at 125 MHz on a 32-bit
word, one word of 16 PAM4 symbols a lane in each core clock, and is written in synthesisable
SystemVerilog (``rtl/``). The top level is ``savrel_byte``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - ``prbs_gen``
     - PRBS7 on each bit plane, the training patterns, the user word and the marker, one a lane
   * - ``tx_gear``
     - 32 bits at 125 MHz to 16 bits at 250 MHz for the serializer, for the byte
   * - ``rx_gear``
     - demux words at 250 MHz to core words through a Gray-pointer FIFO, then odd/even pairing,
       symbol slip and word delay, for the byte
   * - ``prbs_chk``
     - self-synchronising PRBS7 checker with errors charged to each slicer, one a lane
   * - ``regs``
     - register block
   * - ``train_seq``
     - training sequencer
   * - ``reset_sync``
     - reset synchroniser, one for each clock
   * - ``savrel_pkg``
     - pattern codes, seeds and the marker word

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 64

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - 125 MHz core clock
   * - ``rst_n``
     - in
     - 1
     - reset, asserted low, asynchronous assert and synchronised release in each clock domain
   * - ``clk_tx``
     - in
     - 1
     - 250 MHz TX gear clock, rising edges aligned with those of ``clk``
   * - ``clk_rx``
     - in
     - 1
     - 250 MHz RX word clock from the demux, any phase to ``clk``
   * - ``tx_data``
     - out
     - 16 a lane
     - lane l: bit 16l+k is dm k (MSB of slot k), bit 16l+8+k is dl k, slot 0 sent first
   * - ``rx_data``
     - in
     - 16 a lane
     - lane l: bit 16l+n is demux pin q n
   * - ``slew_code``, ``boost_code``
     - out
     - 3, 3
     - codes of the selected channel
   * - ``trim_code``
     - out
     - 3
     - rx_term trim
   * - ``delay_code``
     - out
     - 7
     - strobe delay of the selected channel, shared by the byte
   * - ``thr_code``
     - out
     - 36 a lane
     - thresholds of the selected channel, lane l, slicer s: bits (6l+s)*6 to (6l+s)*6+5
   * - ``zq_hi``
     - in
     - 1
     - zq comparator, high while the termination is above the precision resistor
   * - ``reg_addr``, ``reg_write``, ``reg_wdata``
     - in
     - 8, 1, 32
     - register write on the rising edge of ``clk``
   * - ``reg_rdata``
     - out
     - 32
     - addressed register, one cycle after the address
   * - ``train_busy``, ``train_done``
     - out
     - 1, 1
     - training running, last training finished

Slicers 0, 1 and 2 are the bottom, middle and top slicers of the even phase (``clk`` rising) and
slicers 3, 4 and 5 those of the odd phase. While training runs, the sequencer drives every code and
the TX pattern. Otherwise they come from the registers.

Transmit path
-------------

Each ``prbs_gen`` makes one word a core clock. Bit k of the word is the MSB of symbol k and bit 16+k
its LSB, and symbol 0 is sent first. The two planes are PRBS7 (x^7 + x^6 + 1) from seeds 0x7F (MSB)
and 0x0E (LSB), the same on every lane, so the LSB plane is the MSB plane 64 bits on.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Code
     - Pattern
     - Word
   * - 0, 7
     - PRBS
     - full PAM4 PRBS, both planes
   * - 1
     - outer
     - MSB PRBS, LSB equal to the MSB (±3)
   * - 2
     - inner
     - MSB PRBS, LSB the inverse of the MSB (±1)
   * - 3
     - upper
     - MSB 1, LSB PRBS (+1, +3)
   * - 4
     - lower
     - MSB 0, LSB PRBS (-3, -1)
   * - 5
     - user
     - USER_WORD on every word
   * - 6
     - marker
     - the marker word 0x5A33F0CA on every eighth word, full PRBS between

``tx_gear`` sends bits 0 to 7 of each plane in the first 250 MHz word and bits 8 to 15 in the
second. It samples a toggle of ``clk`` on every rising edge of ``clk_tx`` and loads the core word on
the ``clk_tx`` rising edge halfway through the ``clk`` cycle, a whole ``clk_tx`` period after the
word is launched. The toggle keeps its old value at the edge that both clocks share, which the hold
check of that edge covers.

Receive path
------------

``rx_gear`` pairs two demux words into 32 bits in the ``clk_rx`` domain and writes them into an
eight-word FIFO with Gray-coded pointers. The read side starts when three words are in, which leaves
room for the strobe phase to move either way. Every control of the alignment acts on the core side,
so no control crosses into ``clk_rx``.

On the core side the even and odd symbols of the last three words are kept. The pairing setting
delays the even or the odd symbols by one demux word, because the odd demux can lag or lead the
even one by a word. The two phases are then interleaved into a symbol stream, the symbol slip
(0 to 15) picks the 16 symbols of the aligned word, and the word delay (0 to 3 core words) lines the
lanes up with each other.

PRBS checker
------------

PRBS7 decimated by two is the same m-sequence, so each phase of each plane satisfies the PRBS7
recurrence on its own. ``prbs_chk`` checks the four streams of a lane (even MSB on q0 to q3, even
LSB on q4 to q7, odd MSB on q8 to q11, odd LSB on q12 to q15) straight from the FIFO, whatever the
word alignment and the pairing. The strobe and threshold searches can therefore run before word
alignment, and the checker needs no seed.

A wrong bit breaks the recurrence at its own place and six and seven bits later. A bit is counted
as wrong only where all three checks fail, one word later, so that an error is charged once and to
the slicer that made it:

* errors in the MSB plane go to the middle slicer of their phase,
* errors in the LSB plane go to the top slicer where the received MSB is 1 and to the bottom
  slicer where it is 0.

A lane stuck at -3, or a threshold set above +3 during threshold training, makes a bit plane all
zeros, and all zeros satisfy the recurrence. The checker therefore counts an error for every bit
that ends seven zeros in a row in a plane under test, which PRBS7 never sends. The planes under test
follow the pattern: both for PRBS, the MSB for outer and inner, the LSB for upper and lower.

Besides the error count, each slicer has a signed balance of false ones minus false zeros. A
slicer whose errors are mostly false ones sits too low, and one with mostly false zeros too high.
The threshold searches use this sign.

Channel sets
------------

The slice serves a long and a short channel, one at a time. The logic keeps a set of codes for
each channel: the slew code, the lowest allowed slew code, the CTLE boost, the strobe delay and the
six thresholds of every lane. CONTROL bit 1 selects the set that drives ``slew_code``,
``boost_code``, ``delay_code`` and ``thr_code``, so a switch between two trained channels is one
register write. Training commits into the selected set. The channel bit is held while training
runs, so that every commit of one training lands in the same set.

DELAY and the THRESHOLD registers read and write the set of the selected channel. CHANNEL_LONG and
CHANNEL_SHORT have an address each.

The termination trim and the duty code are shared. The trim is calibrated against the precision
resistor and the duty code against the strobe's own duty, and neither depends on the channel.
Word alignment is shared as well, and a resume after a switch aligns the words again.

Training
--------

A full training starts with the start bit of CONTROL. It runs eight steps in order, because each step
needs the codes of the steps before it. Every code or pattern change is followed by the settle wait
(SETTLE, 26 word clocks by default) before the counters are cleared, and errors are then counted
over DWELL valid words (16 by default). A search can move a threshold by 32 codes at once, which
needs 139 ns to settle to a quarter step at slow_cold, and the receive path adds about 60 ns before
the first counted symbol, so the wait is sized for both. The strobe delay code is shared by the byte, so a delay passes only when
every lane of LANE_ENABLE passes. Thresholds are searched for each lane and slicer on its own.

1. Termination calibration steps the trim from 0 to 7 and stops at the first change of ``zq_hi``.
   It keeps the code on the side where the termination is not above the precision resistor. A
   sweep with no change commits the end code that ``zq_hi`` points to (7 if it stayed high, 0 if
   it stayed low) and sets the step's bit in STATUS.
2. Duty search on ``dhi``, the duty comparator at the slicer clock, through a two-flop
   synchroniser. Four halvings of the 16 codes and one reading at the result keep the highest
   code with ``dhi`` low. ``dhi`` is valid 16 ns after a code change, and the step reads it about
   40 ns after each change. A search that ends at code 0 with ``dhi`` high, or at 15 with it low,
   commits the end code and sets its bit in STATUS.
3. Strobe coarse search on the outer pattern with the middle slicers, whose ±3 eye is open
   whatever their offset. The delay is stepped by 4 codes over the range, because 8 codes
   are as wide as the closed gap between two windows at typical. Only windows closed on
   both sides count, and the centre of the widest is kept. Its failing codes bound the later
   strobe searches.
4. Threshold start on the restricted patterns: middle on inner, top on upper, bottom on lower, one
   pass each. Each slicer finds its lower edge (the first code that is not too low) and its upper
   edge (the first code that is too high) by two binary searches over the 64 codes, and takes the
   middle of the window. These patterns carry an ISI bias, so they only give a start.
5. Slew pick on full PAM4 PRBS, from the channel's lowest allowed code up to 7. At each code the
   edges of the strobe window are found by binary search between the coarse centre and the coarse
   failing codes, and the widest window is kept (the lowest code on a tie). The window is judged on
   the middle slicers alone, because the top and bottom slicers still carry the start bias.
6. Threshold refine on full PRBS, one pass each for the middle, top and bottom slicers, each slicer
   scored only on its own symbols by the checker's charging.
7. Strobe fine search on full PRBS with every slicer scored, around the centre from step 5.
8. Word alignment on the marker pattern. For each pairing in turn, every lane looks for the marker
   at all 16 slips at once over nine words. Each lane keeps the first slip and pairing that show
   it and the word at which it arrived, and the word delays are then set so that every lane sees
   the marker in the same core clock. After the last pairing the lanes that found the marker are
   committed, and only the others are named in FALLBACK.

A step that finds nothing starts again, until its time-out ends it. A step that times out commits
nothing, so its codes stay at the register values, and it sets its bit in STATUS. Training then goes
on with the next step and always ends. A slicer whose window is empty keeps the code it had before
the pass, and its lane is flagged in FALLBACK. Lanes left out of LANE_ENABLE are neither scored nor
written.

The budget below is for the default SETTLE and DWELL, where one search point costs 46 word clocks,
and for eight slew codes. STEP_CLOCKS holds the word clocks that each step took in the last training.

.. list-table::
   :header-rows: 1
   :widths: 30 34 18 18

   * - Step
     - Points
     - Word clocks
     - Time-out
   * - 1 termination
     - up to 8 codes, settle only
     - 232
     - 512
   * - 2 duty search
     - 5 readings
     - 41
     - 128
   * - 3 strobe coarse
     - 32
     - 1,472
     - 2,048
   * - 4 threshold start
     - 3 passes of 12
     - 1,656
     - 2,048
   * - 5 slew pick
     - 8 codes of 9 to 13
     - 3,300 to 4,800
     - 5,120
   * - 6 threshold refine
     - 3 passes of 12
     - 1,656
     - 2,048
   * - 7 strobe fine
     - 9 to 13
     - 414 to 598
     - 1,024
   * - 8 word alignment
     - 3 pairings of 9 words
     - 95
     - 512
   * - total
     -
     - 8,850 to 10,550
     - 13,440

The time-outs add up to 13,440 word clocks, so even a training in which every step times out ends
well within the 20,000 allowed.

Resume
------

A resume starts when CONTROL bits 0 and 2 are written together. The trained codes hold only near
the junction temperature at which they were found, so a retraining must follow a change of
temperature. A retraining also serves after a change of channel or rank. A resume takes the codes
of the selected set as its start and searches only near them, with the same time-outs as the full
training.

1. Termination runs as in the full training. It is short and follows temperature.
2. The duty search runs as in the full training, for the same reasons.
3. A check of the stored codes takes the place of the coarse search. The stored codes must give
   no error over one dwell on full PRBS with every slicer of every enabled lane. The middle
   slicers must then fail at 20 delay codes below and above the stored delay, and these two codes
   bound the strobe search of step 7.
4. The threshold start is skipped.
5. The stored slew code is kept, because the check has just passed it.
6. Each slicer searches its lower edge over the 16 codes below its stored threshold and its upper
   edge over the 16 codes above, four halvings each. The end codes of these ranges are never
   measured, so an edge found next to one of them does not count as closed (codes 0 and 63 excepted,
   as in the full search).
7. The strobe fine search runs as in the full training, between the two failing codes of the check.
8. Word alignment runs as in the full training.

The spans come from the windows at typical. A UI there is about 44 delay codes, the window of the
middle slicers on full PRBS is 23 to 27 codes wide, and the widest half eye of a slicer is about 8
threshold codes. A delay span of 20 codes therefore lands near the middle of the closed gap.

The resume falls back to the full training when the check fails, when the stored slew code is
below the lowest allowed, or when step 6 or 7 finds no closed window on an enabled lane. It then sets
STATUS bit 10 and runs the full training from step 3, which starts again with its whole time-out.
Codes that the resume committed before it fell back only serve as the start of the full steps,
because those search their whole ranges.

.. list-table::
   :header-rows: 1
   :widths: 30 34 18 18

   * - Step
     - Points
     - Word clocks
     - Time-out
   * - 1 termination
     - up to 8 codes, settle only
     - 232
     - 512
   * - 2 duty search
     - 5 readings
     - 41
     - 128
   * - 3 check
     - 3
     - 138
     - 2,048
   * - 4 threshold start
     - skipped
     - 1
     - 2,048
   * - 5 slew code
     - stored code
     - 1
     - 5,120
   * - 6 threshold refine
     - 3 passes of 8
     - 1,104
     - 2,048
   * - 7 strobe fine
     - 9 to 11
     - 414 to 506
     - 1,024
   * - 8 word alignment
     - 3 pairings of 9 words
     - 95
     - 512
   * - total
     -
     - 2,030 to 2,120
     -

A resume thus takes about a fifth of the word clocks of a full training. In the logic bench on the
typical model it took 2,021 word clocks, against 9,226 for the full training before it. A step that
times out during a resume ends as in the full training, without a fallback. In the worst case,
steps 3 and 6 of the resume run to their time-outs and step 7 falls back just before its own. That
costs 640 word clocks for steps 1 and 2, 5,120 for the resume's own steps and 12,800 for steps 3 to
8 of the full training, 18,560 in all, so a resume also ends within the 20,000 allowed.

Word alignment
--------------

The PRBS checker is self-synchronising, so it scores every symbol-slip position as error-free and
cannot find where a word starts. Alignment therefore uses a marker word that is sent in the same
word on every lane. The marker matches at one slip and one pairing only, over the whole marker
pattern. Each lane's symbol slip, pairing and word delay are set from the marker, and the bench then
checks fixed user words across the byte from every start phase of the RX dividers. With the user
pattern every word that differs from USER_WORD counts in WORD_ERRORS. With the marker pattern a word
counts there when its marker flag differs from lane 0.

Strobe search
-------------

The delay line covers at least 1,020 ps at the fast corner, two UI plus two steps, so a window
closed on both sides always lies within range. The logic bench sweeps the initial strobe phase over a
full UI and puts the window near each end of the delay range.

Register map
------------

Registers are 32 bits wide at word addresses on ``reg_addr``. A write to CONTROL takes effect on the
rising edge of ``clk`` with ``reg_write`` asserted, and a write to any other register one clock later,
because the bus is registered before its decode. ``reg_rdata`` shows the addressed register two
cycles after the address is applied. Unlisted addresses and unlisted bits read 0. The counters count while
training is idle and are cleared by CONTROL bit 8 and at each search point of the training.

.. list-table::
   :header-rows: 1
   :widths: 10 18 8 12 52

   * - Address
     - Register
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - rw
     - 0
     - [0] start training (write 1, reads 0), [1] channel (0 long, 1 short, held while training
       runs), [2] resume from the stored codes, with [0] (reads 0), [6:4] TX pattern while idle, [8] clear the counters (write 1, reads 0), [9] capture every lane's word into RX_WORD
       (write 1, reads 0)
   * - 0x01
     - STATUS
     - ro
     - 0
     - [0] busy, [1] done, [2] to [9] time-out or end-code search of steps 1 to 8, [10] resume fell
       back to the full training, [15:12] step running (1 to 8)
   * - 0x02
     - FALLBACK
     - ro
     - 0
     - [7:0] lanes with a slicer left at its previous threshold, [15:8] lanes without a marker
   * - 0x03
     - TRAIN_CLOCKS
     - ro
     - 0
     - word clocks from start to done of the last training
   * - 0x04
     - CHANNEL_LONG
     - rw
     - 0x400
     - [2:0] slew code (trained), [6:4] lowest allowed slew code, [10:8] CTLE boost
   * - 0x05
     - CHANNEL_SHORT
     - rw
     - 0x400
     - as CHANNEL_LONG
   * - 0x06
     - TRIM
     - rw
     - 4
     - [2:0] termination trim (trained)
   * - 0x07
     - DELAY
     - rw
     - 64
     - [6:0] strobe delay code of the selected channel (trained)
   * - 0x08
     - SETTLE
     - rw
     - 26
     - [15:0] word clocks waited after every code or pattern change
   * - 0x09
     - DWELL
     - rw
     - 16
     - [15:0] valid words counted at every search point
   * - 0x0A
     - USER_WORD
     - rw
     - 0
     - word sent on every lane by the user pattern, symbol k in bits k (MSB) and 16+k (LSB)
   * - 0x0B
     - WORDS
     - ro
     - 0
     - words checked since the counters were cleared
   * - 0x0C
     - LANE_ENABLE
     - rw
     - 0xFF
     - [7:0] lanes that take part in training
   * - 0x0D
     - DUTY
     - rw
     - 8
     - [3:0] strobe duty code (trained), higher lengthens clk's high time
   * - 0x10 to 0x17
     - TIMEOUT1 to TIMEOUT8
     - rw
     - 512, 128, 2048, 2048, 5120, 2048, 1024, 512
     - [15:0] time-out of steps 1 to 8 in word clocks
   * - 0x18 to 0x1F
     - STEP_CLOCKS1 to 8
     - ro
     - 0
     - [15:0] word clocks spent in steps 1 to 8 of the last training
   * - 0x20 + 2l + p
     - THRESHOLD
     - rw
     - 0x392007
     - lane l, phase p (0 even, 1 odd) of the selected channel: [5:0] bottom, [13:8] middle,
       [21:16] top (trained)
   * - 0x30 + l
     - ALIGN
     - rw
     - 0
     - lane l: [3:0] symbol slip, [5:4] pairing (0 same word, 1 odd lags, 2 odd leads), [9:8]
       word delay (trained)
   * - 0x38 + l
     - RX_WORD
     - ro
     - 0
     - lane l: aligned word at the last capture
   * - 0x40 + 8l + s
     - ERRORS
     - ro
     - 0
     - lane l, slicer s (0 to 5): checker errors charged to that slicer, 16 bits, saturating
   * - 0x46 + 8l
     - WORD_ERRORS
     - ro
     - 0
     - lane l: words unlike USER_WORD (user pattern) or marker flags unlike lane 0 (marker
       pattern), 16 bits, saturating

Timing structure
----------------

The logic must close 125 MHz at the slow corner of the kit's cells (ss, 100 °C, 1.60 V) with a 5%
derate, and about 40 gate delays fit in a core clock there. The following choices keep the deep
logic off single-cycle paths without moving any step of the training by a clock:

* ``prbs_chk`` works on the FIFO's output word, a clock before ``valid``, and registers each
  slicer's count of located errors and its signed step of the balance. The counters add these in
  the next clock, which is the clock in which a checker on rx_gear's registered copy would add
  them, so the sequencer reads the same counts at the same clock.
* The register bus is registered before its decode. A write to CONTROL still acts in the clock of
  the write.
* The settle wait, the dwell and the step's time-out count down from their registers, which are
  read as each starts, so the sequence acts on zero tests. The threshold window at either end of
  the last halving is judged while the errors of that halving are counted, and the strobe window's
  width is compared with the best one as its upper edge is found.
* The FIFO's full flag and its row enables are registered from the write pointer's next value, so
  the storage's write enables start at a flop.
* The sequencer's working codes follow the registers while it is idle and drive ``slew_code``,
  ``trim_code``, ``duty_code``, ``delay_code``, ``thr_code`` and rx_gear's alignment directly, so no
  select behind ``train_busy`` sits in front of them. A register write reaches these outputs a clock
  later than it would through a select.
* tx_gear samples clk's toggle at every rising edge of clk_tx, with a whole clk_tx period from clk,
  and its wide load enable is a flop of the same edge. At the edge shared with clk the toggle keeps
  its old value, as the hold check at that edge requires, so the first half of each word still
  leaves a clk_tx period after clk launches it.

Every check of every case of the logic bench reports the same figures as on the RTL before this
structure (the bench's check records compared line by line), and the model bench at slow_cold
trains to the same codes (slew 7, delay 88, a margin of 0.175 UI). A write to settle, dwell or a
time-out while a training runs takes effect at the next wait, dwell or step.

Checks
------

* ``make reset-test`` runs ``tb/reset_tb.sv`` in Icarus. It holds reset, runs a training and a resume
  with short time-outs, random register traffic and a second reset with random demux data and ``zq_hi``, and
  checks every output for x or z on every ``clk`` and ``clk_tx`` falling edge from the first
  assertion of reset. Its last line is ``N passed, N failed``, and it exits non-zero through
  ``$fatal`` on any failure.
* ``make synth`` synthesises ``savrel_byte`` with Yosys (``read_slang``) into ``build/synth/`` and
  fails on any latch or on an error of ``check``. Eight lanes give about 57,000 generic cells and
  9,300 flops in about 90 s and 2.6 GB.
* The logic bench (``tb/``, ``make logic``, sign-off bench ``logic``) runs the RTL in Icarus under
  cocotb, with the link model of the committed typical characterisation between ``tx_data`` and
  ``rx_data`` for all eight lanes and a stand-in for zq_cal that compares rx_term's characterised
  resistance with zq_cal's balance, 102.5 Ω (half a trim step above 100 Ω, so the first code below it
  is the nearest to 100 Ω). Its cases are training on the long and on the short channel,
  each followed by full PAM4 PRBS checked on every lane, a calibration that cannot succeed
  (``zq_hi`` stuck), the initial strobe phase swept over a full UI with windows near each end of the
  delay range, a lane stuck at zero, word alignment from every RX divider start phase with user
  words checked across the byte, and the reset test above. Three cases cover the channel sets:

  * both channels trained in turn, then long and short selected again, each with the codes that its
    own training committed and PRBS checked on its own model,
  * a resume after the strobe has drifted by 45 ps, which must keep to the stored codes, move the
    delay against the drift and take fewer word clocks than the full training before it,
  * resumes from stale codes (the middle thresholds 12 codes off, then the strobe moved by half a
    UI), each of which must fall back, set STATUS bit 10 and end with PRBS free of errors.

  It prints ``failures``, ``cases``, and ``full_word_clocks`` and ``resume_word_clocks`` of the
  resume case, and a failed case stays in as a listed miss.
* ``model/train.py`` runs one training on the model of a given characterisation, and with
  ``--resume`` a resume after it on the same model. The ``model`` and lane benches run both at
  their corner and print ``resume_word_clocks`` and ``resume_fallback`` beside
  ``training_word_clocks``.

Icarus 13 needs a few workarounds, which the RTL follows:

* per-word logic sits in clocked blocks with blocking temporaries, because Icarus re-evaluates
  functions in continuous assignments at every input change and ran the byte several times slower,
* ``$countones`` on an indexed part-select and ``inside`` are avoided, because Icarus 13 counts the
  former wrongly and does not support the latter,
* a port connection is never an expression on a package constant, because Icarus 13 left one such
  port at 0.
