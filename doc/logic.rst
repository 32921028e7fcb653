Logic
=====

The logic is not built yet. This note holds the rules that it must follow, so that they are in place
before the RTL is written. The byte is eight data lanes and one strobe, on a 32-bit word at 125 MHz.

Training order
--------------

Training runs these steps in order, each with its own time-out. A step that finds no window stops at
its time-out, leaves the register defaults and sets a status bit.

1. Termination calibration searches the trim against the zq pin.
2. Strobe coarse search on the outer pattern with the middle slicers. Only windows closed on both
   sides count.
3. Threshold start on the restricted patterns: middle on inner, top on upper, bottom on lower.
4. Slew pick: from the channel's lowest allowed code up, a fine strobe search on full PAM4 PRBS,
   keeping the widest window.
5. Threshold refine on full PRBS, each slicer scored on the symbols on either side of it.
6. Strobe fine search on full PRBS, then word alignment.

Word alignment
--------------

The PRBS checker is self-synchronising, so it scores every symbol-slip position as error-free and
cannot find where a word starts. Alignment therefore uses a marker word that is sent in the same
word on every lane. Each lane's symbol slip and FIFO delay are set from the marker, and the bench then
checks fixed user words across the byte from every start phase of the RX dividers.

PRBS checker
------------

A lane stuck at -3, or a threshold set above +3 during threshold training, makes a bit plane all
zeros, and all zeros satisfy the PRBS7 recurrence. The checker therefore counts an error whenever
seven consecutive bits of a plane under test are zero, which PRBS7 never sends. The logic bench
includes a lane stuck at zero.

Strobe search
-------------

The delay line covers at least 1,020 ps at the fast corner, two UI plus two steps, so a window
closed on both sides always lies within range. The logic bench sweeps the initial strobe phase over a
full UI.
