Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from block benches on the schematic at
the corner named.

Channel
-------

Transient cost of the first ladder
   The first long channel had skin and dielectric networks in every 5 ps section, and a 110 ns PRBS
   transient of the channel alone took 410 s of CPU. The networks of four sections are now lumped into
   one, and so is the coupling between pairs. SDD21 stays within 0.05 dB of a fully distributed ladder
   up to 5 GHz, and the run takes 48 s with KLU.

Wrong AC sweep with KLU
   With KLU an AC sweep of the long channel from 100 MHz returned an SDD21 magnitude up to 1e20 above 12.8 GHz,
   because KLU keeps the pivot order of the first frequency. AC decks that include a channel use the
   default solver. Transient decks use KLU, which is four times faster there.

TX serializer and clocks
------------------------

div2 did not toggle
   The master held its value with an always-on weak inverter that the next-state gate could not
   overdrive, and the slave wrote back into the master. The master feedback is now a clocked
   transmission gate and the slave is fed from inverter outputs.

div2 chain lost the reset phase
   A purely synchronous reset acts only on a clock edge, but a divider further down the chain gets no
   edge while the one above it is in reset. The reset now also clears the slave at once, while the
   release is still taken on the first rising clock edge after reset falls.

div2 q/qb skew of 45 to 65 ps
   The slave node that also fed the next-state gate was more heavily loaded. Two matched output buffers
   now bring q and qb within 3 ps at typical and 9 ps at slow.

tx_clkbuf duty error of 28 ps at slow_cold
   Plain inverters sliced each clock side, and their trip point moved about 100 mV with temperature.
   Two mirror-loaded pairs with swapped inputs now slice at the differential zero. Duty error and
   clk/clkb skew are within 5 ps at all five corners.

ser_final qp/qn skew from -12 to +10 ps across temperature
   One output path had two PMOS and one NMOS transitions and the other the reverse. A third inverter
   balances the paths, and a cross-coupled pair ties qp and qn. The worst skew is now about 5 ps.

Driver
------

Slew code could not hold the swing
   A linear Gm2 must deliver its whole tail at the outer level for the swing to hold, but a 0.6-gain
   resistive level shift gave its gates only 120 mV there. Moving 64% of the tail lost 18% of swing.
   The shift is now a current source into a series resistor, at unity gain, and the code adds a little
   Gm2 tail for the current that a partly steered pair loses.

Slew code did not move the edge
   With the total current fixed, a linear Gm2 delivers late only its loop gain (0.15 to 0.3) of the
   step, and the fixture's 10 to 20 ps pad pole hid under the predriver edge. An earlier version of
   this note credited a 50 fF capacitor on the Gm2 gate node, but the netlist never had one. The delay
   came from the 1.2 kΩ lift resistor with the 84 µm of Gm2 gate and the wide lift drain on that node,
   a pole at 958 MHz (166 ps) at code 7 at typical. The edge rose from 107 to 143 ps over the codes at
   typical.

Slew code raised the overshoot it was meant to lower
   A cross-coupled pair on an unterminated driver is a negative conductance. At code 7 the driver's own
   output conductance was -2.7 to -3.1 mS at 10 MHz and -1.8 to -2.2 mS at 500 MHz, so the near end
   reflected 1.7 to 1.9 times at low frequency and 1.4 to 1.5 times at 500 MHz, where the short
   channel's input reflects most (0.15). The receiver-pad overshoot on the short channel rose from 4.3%
   at code 0 to 8.7% at code 7, and the transmit-pad eye closed. Code 7 now moves 18% of each unit's
   tail in place of 70%, the degeneration is 3.8 kΩ a weight in place of 2.4 kΩ, and each code bit
   switches 160, 320 or 640 fF of MIM capacitance onto each Gm2 gate node, which puts the Gm2 pole at
   about 100 MHz at code 7. Gm2's late current then makes up for the short channel's input impedance,
   which falls over the first 2 ns, and through the lift resistor the same capacitors load each pad
   with about 1.2 kΩ above 200 MHz. At code 7 the driver's conductance is -0.44 mS at the outer levels
   and -1.19 mS at the inner ones at 10 MHz (a near-end reflection of 1.09 to 1.27), and at 500 MHz it
   is +0.46 to +0.48 mS against +0.17 to +0.20 mS at code 0, so from 500 MHz up every code reflects
   less than code 0 (``driver``, typical, schematic).

   On the short channel at typical the receiver-pad overshoot falls from 4.3% at code 0 to 1.2% at code
   4 and 0.1% at code 7, the transmit-pad eye is 109.5 mV at code 0 and 109.5 to 118.5 mV above it, and
   the settling at the transmit pad shortens from 1.8 to 1.3 ns. The largest round-trip echo falls from
   0.152 to 0.144 on the short channel and stays within 0.254 to 0.257 on the long one
   (``driver_channel``, typical, schematic).

   Several steps were tried. Moving 36% of the tail with no gate capacitors, 5 to 20 fF or 20 to 80 fF
   still raised the short channel's overshoot at code 7 (6.0%, 5.8% and 4.7%) and cut its transmit-pad
   eye to about half of code 0's, because a Gm2 pole near 1 GHz leaves its negative conductance in the
   100 to 500 MHz band. These figures are from steps of tx_output into each channel and rx_front, with
   the eyes built from each step, at typical on the schematic. With 160 to 640 fF the short channel's
   overshoot fell to zero, but the long channel's transmit-pad eye fell to 60% of code 0's at code 7
   (69.4 against 115.0 mV), and moving 21% of the tail still gave 78% there (``driver_channel``,
   typical, schematic).

Long channel's transmit-pad eye falls with the slew code
   On the long channel the eye is widest when sampled soon after the crossing, before the stub's
   reflection returns, so the part of the step that Gm2 delivers late is lost from it. At typical the
   transmit-pad eye falls from 115.4 mV at code 0 to 104.4 mV at code 4 and 94.9 mV at code 7 (82%).
   The top share is set by this channel, so the short channel's overshoot falls under 0.3% only from
   code 5 up.

Predriver common-mode loop rang at 400 MHz
   The 200 fF dominant-pole capacitor was enough with ideal inputs but not behind 300 Ω. It is now
   1 pF.

Bridge CMFB oscillated on the fixture load
   With only 1.2 pF at the pads the crossover fell near the mirror pole and the sense-network pole. A
   lag-lead at the loop diode and 100 fF across each sense resistor fixed it, and a larger CMFB pair and
   tail later brought the margin to 48° or more at typical.

Common mode 0.79 V at slow_cold
   The PMOS switches need about 1.13 V of Vsg at ss and -40 °C, so the top tails were left with 0.13 V
   and the CMFB saturated. A larger predriver swing (1 kΩ loads), a stronger CMFB and fewer fixed top
   cells bring it to 0.846 V.

Common mode 1.01 V at fast_hot
   The Gm2 lift source had L = 0.5 µm while its mirror has L = 1 µm, so at ff and 125 °C it ran about
   45% high, and that current entered the pads, where the CMFB left 50 to 70 mV. The lift sources are
   now cells at the mirror's length, the CMFB mirror's share and diode are longer (at slow_cold only
   about 0.25 V sits across the share, and at L = 0.25 µm its ratio drifted from 3.6 to 4.7), and a
   dummy diode balances the pair's drains. The common mode is 0.837 to 0.964 V over the corners,
   within 20 mV of VDD/2 (``driver``, schematic).

Level mismatch read before the long load settled
   The driver bench read the levels from 8 ns windows of a transient, and at code 7 the copy with the
   long channel's common-mode load had not settled in that time, which alone gave the 0.934 at fast.
   The levels now come from four operating points a code. With the LSB unit's top cells an eighth
   wider, so the LSB weight grows with the code, RLM is 0.982 or more at every corner.

CMFB phase margin read from a step
   The margin was inferred from a common-mode step through a second-order model, which gave 46.6 to
   53.5 degrees. The loop gain measured in AC by Tian's injection at a break resistor showed 27 to 36
   degrees on the fixture at code 0 on the same circuit. The compensation is now 24 pF with 250 Ω:
   46.0 to 51.1 degrees at three corners, 42.5 at slow_cold on the fixture and 44.5 at fast_hot on
   the long load.

Loop-gain check rejected a loop turned before the sweep
   The driver bench first took a loop gain whose phase at 10 kHz was beyond 30 degrees for one of
   the wrong sign, so a stable loop with its dominant pole near 1 kHz stopped the deck. Its
   stand-in test found it. The sign is now read from the real part of the loop gain at the sweep's
   start, and the gain figure is named for 10 kHz, where it is read.

Common mode at ss, cold, low resistors
   At the crossing ss, 1.71 V, -40 °C with res and cap low, the driver's common mode fell to 0.815 V on
   the long load at code 7, 10 mV under the row. The top cells that follow the code sat behind a 2 µm
   PMOS switch, which dropped 42 mV and left them 30 mV of saturation margin. The switch is now 6 µm
   and the predriver's output level is 45 mV lower (0.815 V at typical), so the common mode is 0.834 V
   there, and 0.834 to 0.966 V at the five corners (``driver``, schematic).

CMFB margin short at slow_cold and fast_hot
   After the lag-lead the margin was 42.5° at slow_cold on the fixture (210 MHz crossover) and 44.5°
   at fast_hot on the long load (11 MHz), and the two cases pull the lag-lead resistor opposite
   ways. The CMFB pair's gates load the sense node behind 40 kΩ, so a smaller pair moves the sense
   pole up for the fixture case and lowers the crossover for the long load. We tried 150 fF in place
   of 100 fF across each sense resistor (42.3° and 45.8°), a 20 µm pair (47.4° and 46.5°) and a 20
   µm pair with 80 fF (48.5° and 45.9°). The pair is now 16 µm (50.6° and 47.6°), which costs 2 dB
   of loop gain at 10 kHz and raised the common mode at fast_hot to 0.978 V, so the reference now
   puts the pads about 10 mV lower. The margin is 47.7° or more at the five corners and 51.1° at the
   crossing above (``driver``, schematic). On the final driver (``signoff sim`` at each crossing,
   commit ``05bfc82``) it is 44.4° at ss, 1.89 V, -40 °C with res and cap high (36.3° before the
   16 µm pair), 47.5° at ss, 1.71 V, 125 °C with res and cap low, 50.4° at ff, 1.89 V, -40 °C with
   res and cap high, 49.3° at ff, 1.71 V, 125 °C and 54.3° at ff, 1.89 V, 125 °C.

Driver layout
-------------

Layout script ran for over ten minutes
   Magic kept its interactive DRC on while the script painted, and checked the growing cell after every
   rectangle. The script turns DRC off while it draws. Magic's ``port make`` also waited on standard
   input under ``-dnull``, so the ports are plain labels on metal.

Fingers read at half their size
   Magic writes a generated cell without ``magscale 1 2`` when every coordinate is even, so its units
   are then 10 nm and not 5 nm. The script read every cell at 5 nm, placed its bars on the wrong strips
   and shorted vbn to vss. It now reads the scale of each cell.

Source bar above the fingers
   On a long-channel device the generator puts every gate contact above the fingers. The script placed
   the source bar below the lowest gate bar, which was then above the fingers, and the drain stubs
   crossed it. Both bars now clear the fingers as well as the gate bars.

Slice nodes shorted to vdd
   The n-well's body strap was drawn against the top device's drain bar, and its via stack touched the
   drain's extension on the next track. The strap now sits 0.9 um above the group.

Nineteen nets open in the GDS
   The 0.3 um tracks took via3 cuts of 0.3 um, under the 0.32 um minimum. Magic's extraction of its own
   cells joined them, but no cut reached the GDS, so the GDS that signoff reads lost the ports and the
   MIM capacitors. Tracks are 0.4 um wide.

MIM array over the next columns
   The generator's 4 x 4 array lies mostly outside its fixed bounding box, and placing that box put the
   array over the CMFB columns. Every generated cell is now placed by its drawn bounding box.

Tap contacts and latch-up distance
   Tap contacts painted without their own diffusion and local interconnect broke licon.7 and li.5.
   With taps on one side only, the 36 um tail arrays broke LU.2 and LU.3 (15 um to a tap). Each group
   now has a full tap ring, with the tails folded to 14 fingers, and high-resistance poly keeps 0.48 um
   from the ring's diffusion (poly.9).

Pad wiring of 500 fF
   The first floorplan put the bus band above the 4 x 4 lag capacitor, 175 um up, and every pad track
   rose about 130 um to it. The pad devices now sit at the top of each column, the lag capacitor is an
   8 x 2 array, the long resistors have columns of their own and the band lies above columns of about
   100 um. The extracted wiring is 304 fF on padp and 291 fF on padn, and 276 and 274 fF on the Gm2
   gates ap and an.

Common mode 0.811 V at slow_cold on the drawn driver
   The first drawing folded the CMFB diodes into 4.8 um fingers, the CMFB pair into 4 um fingers and
   the CMFB tail into 6 um fingers, where the schematic's devices are 8 um or wider. The PDK's models
   are binned by finger width, with one bin from 7 um up, so the diodes no longer matched the 12 um
   fingers of the top tails, and the clean-clone CI run at 7b0db14 gave a common mode of 0.811 to
   0.943 V against 0.825 to 0.975, and a model margin of 0.084 UI at slow_cold and 0.116 UI at slow.
   Those devices now have fingers of 8 to 9.6 um. The driver bench gives 0.835 V at slow_cold and
   0.898 V at typical (0.896 V on the schematic), and the model bench 0.175 and 0.164 UI.

Lane over its memory on Magic's netlist
   Magic writes each finger as its own transistor, 576 of them where the schematic has 192 lines with
   m. A long-channel lane at typical on that netlist held 3.03 GB against the 2.5 GB that a CI job may
   take, with 864 CPU s in its transistor run. The benches now simulate Magic's netlist with each
   transistor's fingers merged into one instance with m and their junctions averaged, which held
   2.33 GB and took 632 s.

Singular matrix on the metal link
   Magic's extraction from the GDS gives the body of the metal link (Rcbrk) a net of its own, which
   only wiring capacitors touch. The short channel's lane stopped on a singular matrix at that net.
   Capacitors on a net that no device or port touches are now dropped (three of them, 0.07 fF).

RX front end
------------

Weak termination trim at slow_cold
   With one NMOS switch a side to the centre tap, the switches had six times their typical resistance
   at slow_cold (pads at 0.855 V, gates at 1.71 V), and the best code gave 107 Ω. Each switch now joins
   a p and an n segment and carries only differential current, with doubled width. Code 7 gives
   102.5 Ω at slow_cold. The cost is off-state capacitance at the pads, about 220 fF at code 0.

Termination trim short of 100 Ω at slow
   Code 7 still gave 104.8 Ω at slow and 103.0 Ω at slow_cold, so calibration against 100 Ω timed
   out there. Every trim segment is now one 860 Ω unit used 1, 2 and 4 times, and each switch has its
   body on the centre tap (an isolated p-well in a deep n-well), so it has no body effect and half
   the width does. Typical crosses 100 Ω between codes 3 and 4, every corner has a code within 2.1%
   of it, and the off-state capacitance at code 0 fell from 233 to 161 fF a pad (``zq_cal`` and an
   AC run, schematic).

Under-compensated CTLE level shift
   The series capacitor was sized against the gate alone, but the shunt arm also carries the pair's
   Miller capacitance and the resistor parasitics, so the response fell 1 to 2 dB at 1 GHz. A 250 fF
   series capacitor now keeps the shift within 1 dB.

CTLE peaking stopped at 8.7 dB
   Peaking cannot exceed gm RL over the DC gain, and more degeneration capacitance only moved the zero.
   The tail was cut to 0.63 mA with an 887 Ω load, and the top boost bit also removes a parallel
   degeneration arm. Code 7 gives 9.3 dB at typical.

CTLE tail current 14% low
   The tails run at 0.3 V of Vds while the reference diode sits at 0.79 V, and channel-length
   modulation at L = 0.5 µm took the difference. The ratio and load were set from simulation.

RX decision
-----------

Slicer remembered its last decision
   The StrongARM outputs fed a NAND latch whose input capacitance depends on its state, so the last
   winner was loaded less and kept winning, with more than 2 mV of hysteresis. Inverters now isolate the
   latch, and an equalising device shorts the outputs during reset. Resolution at 2 mV went from 500 to
   361 ps at slow.

Slicer threshold scaled with the input
   The input pair draws charge on every rising clock edge in proportion to the input, so behind
   1.5 kΩ the top slicer set to +135 mV switched at 165 mV. Smaller input pairs, neutralising
   devices to the opposite drains and a clock-driven charge device on each input bring it to 135 mV.

Threshold DAC too slow to simulate
   A 64-tap string with a one-hot tree per output had 252 MOSFETs, and six of them took 51 s just to
   set up in ngspice, which builds a model instance for every MOSFET. A two-step string (a coarse string
   with a fine string switched across the selected segment) keeps the resistor-string transfer with
   96 MOSFETs. For a while the DAC was an R-2R ladder, which was put back to a string because the
   specification asks for one.

Demux hold at fast_hot
   The fastest decision reached the demux within a few picoseconds of the end of the ck2 hold window.
   Two inverters now delay msb in the thermometer decoder.

Flip search that did not check the latch's hold
   The zq_cal bench checked that ``hi`` holds while the clock is low over its code sweep, but not
   during the flip search near the balance, so a latch that lost its decision there would still
   give a decision error. Every trial of the flip search now makes the same check. With it, the
   stand-in comparator of the bench's tests failed at the first trial, where the fixture sits
   exactly at the balance and its linear output crossed half the rail on rounding noise. The
   stand-in's trip sits 1 µV off the balance, which moves the flip by under 0.001%.

Figures printed for missing inputs in the decision bench
   Without a ck4 edge the rx_decision bench printed placeholder error counts (-100, 0 and 1000) and
   zero phase counts, and without an LSB change, a clkb_small edge or a ck2_l edge it printed an odd
   LSB lead of 1e12 ps, because a failed ngspice measure keeps its old value or leaves the vector
   undefined. The stand-in tests found both. Each time is set to 0 before its measure and missed
   edges are counted. No error count is printed when no shift compares 48 symbols, and no lead when
   an edge is missing or no lead was found.

Strobe path
-----------

Delay-line bits interacted
   Fine loads shared nodes with coarse ones, and a load's delay grows when the stage before it is
   slowed by another load. Steps ran from 4 to 17 ps at typical. Every bit now has its own nodes,
   separated by an unloaded stage, and steps are 9.7 to 12.4 ps.

Code weights did not track across corners
   Bits with 8 LSB a node and bits on single nodes scaled differently from typical, and three major
   transitions went non-monotonic at slow (down to -35 ps). All coarse bits are now identical groups of
   4 LSB a node, and the smallest step is 11.9 ps at slow and 7.2 ps at fast.

Duty error from an unpaired switched load
   An NMOS-switched load on one node pair added 3.8 ps more to one edge than the other. Loads are now
   transmission-gate switched and placed in pairs of opposite parity, so each edge sees the same load.

Slow complement inverters
   Minimum inverters drove up to 45 µm of switch gate, so after a code change the old loads stayed on
   for hundreds of picoseconds. Each inverter is now sized to its load.

strobe_rx stalls at ss, cold, low resistors (open)
   At the crossing ss, 1.71 V, -40 °C with res and cap low, strobe_rx gave no clock and every
   delay_line figure failed (``make crossed``, schematic). The low resistors cut the gain stages'
   swing, the first self-biased inverter has a gain near one at 1 GHz there and swings only 0.50 to
   1.04 V, and the cross-coupled keepers, whose gates see the full rail, hold the squaring node low.
   Wider inverters, keepers at L = 0.5 µm and larger loads and coupling capacitors clear it at the
   crossing and keep the five corners' rows, but they move the delay line's own duty figure at
   slow_cold from -4 to -19 ps, so that change waits for the strobe duty work.

Strobe duty error with mismatch (open)
   The strobe bench (long strobe line from the TX strobe driver to the slicer clock) gave 1.6 to
   27.5 ps over 10 mismatch samples at typical, 6 of them over 10 ps, and 9.5 to 28.4 ps at the
   other corners. The TX strobe driver adds about 9 ps, the CTLE's offset about 14 ps (the case of
   R4), and the delay line up to 25 ps at slow, while strobe_rx passes only about 0.45 of its input's
   error because its AC coupling sits after the saturating gain stages. No change to one stage clears
   all of it, so a trained duty trim (duty_trim) and a duty comparator (duty_sense) were added. With
   the search the bench gives 0.44 to 7.17 ps in 9 of 10 samples at typical, but up to 17.0 ps at
   slow, 22.1 ps at slow_cold and 17.7 ps at fast (``signoff sim`` at ``f25d114``, schematic),
   because the comparator's own trip behind the delay line's output edges moves from -17 to +29 ps
   over the corners and mismatch. A comparator that senses clk at half the supply with symmetric
   edges and a larger integrated signal is the next step.

Duty trim ahead of the delay line moved with the corner
   Switched legs that skew an inverter's rise against its fall at the delay line's input gave
   +27 ps at code 8 at typical and +109 ps at ss, 1.71 V, -40 °C, because the slow edge there
   magnifies the P/N balance and the restoring inverter's trip point. The trim now steers a
   differential current between strobe_rx's AC-coupled inverter inputs, where code 8 injects almost
   nothing. Single-sided current sinks there first moved both inputs' common mode, which shifted
   the duty as much as a difference does (+30 ps at code 8), so a PMOS mirror returns half the total
   current to each node.

Duty comparator faults on the nominal bench
   The first duty_sense designs failed on ideal clocks. The reset was too weak to return the
   integrating capacitors to vdd, and a StrongARM precharge that ended after the reset kicked the
   losing side by 20 mV and held the last decision. Tail switching at the source moved charge onto
   the clk side (24 mV), steering with clkb put the delay line's clk and clkb split into the
   decision (a trip at +15 to +20 ps), and a single-inverter complement crosses high on one edge and
   low on the other (19 ps). The integrator is now switched at the pair's drains over exactly two
   periods from a local clk and its complement, and decides once in the first clk-low half after
   ck4 falls.

Strobe trials read before the code reached the slicers
   With two ck4 periods a trial the duty windows opened before a new code had passed the delay line
   at slow (3.5 ns), so 4 of 10 typical samples failed the settle check. A trial now holds three ck4
   periods. That cost and the gmin-stepping operating point that the duty blocks need keep a strobe
   sample at 81 to 182 CPU s against its 60 s budget (*pending*, ``strobe_cpu``).

Receiver thresholds
-------------------

Slow threshold DAC
   thr_dac's fine units were about 300 kΩ into 1.8 pF of decoupling, so a one-code step took about
   2.7 µs to settle. Smaller fine units alone (8 × 2 kΩ, then 20 kΩ) left a step of 7.3 to 19 mV at
   every segment carry, because the fine string's current ran through three series PMOS switches of
   the segment tree, each about 2 kΩ at 1.25 V. A one-hot decoder now picks the segment with one wide
   PMOS at each end of the fine string, and the decoupling is 0.52 pF. A step settles in 18.5 to
   38.5 ns over the corners (``thr_dac`` bench).

Threshold range short of the outer levels
   The DAC reached +155 mV at typical while the top eye of the long channel reaches +167 mV, so the
   threshold search found no upper edge and trained the top slicer 8 mV low. The coarse segments
   grew against the end resistors at the same current. The longer fine units then loaded the
   selected segment enough to add 0.8 mV to every carry step, so the one unit of each string that no
   tap sees was shortened to 11.5 kΩ. The range is now about ±200 mV at slow_cold with steps of 6.1
   to 7.0 mV.

Slicer slow to resolve at ss, cold, low resistors (open)
   At the same crossing the slicer took 487 ps to resolve 2 mV against its 400 ps budget
   (``make crossed``, slicer bench, schematic). With the larger pairs below it takes 456 ps at the
   locked slow_cold corner (482.6 ps before). Tails of w = 4 µm gave 433 ps, and pairs of
   w = 4 µm, l = 0.3 µm 405 ps with 10.8 mV of kickback.

Slicer offset beyond the DAC's reach at fast
   With mismatch the slicer's offset had a sigma of 35 to 41 mV, and at fast the trim reached only
   -45 to +60 mV. Two of 20 samples ran to DAC code 0 or 63 and left 14.7 and 24.7 mV
   (``slicer_trim``). Mismatch on one device group at a time showed that the input and reference
   pairs (w = 1.5 µm, l = 0.15 µm, 14 mV of Vth sigma each in the kit's model) set most of it,
   with the latch NMOS next, and the latch and reset PMOS almost none. A tail shared by both pairs
   also let the DAC's weight at the input move with the gap between the DAC's and the CTLE's common
   modes. Pairs of w = 3 µm, l = 0.3 µm with a tail each gave an offset sigma of 12 to 14 mV and a
   worst residual of 6.93 mV at the five corners with 20 samples each, but see the kickback note
   below. The pairs are now w = 2.5 µm, l = 0.25 µm with a tail each, and the worst residual at
   fast is 6.84 mV.

Threshold DAC ripple from the larger reference pair
   The w = 3 µm reference pair kicked refp - refn by 1.4 to 2.5 mV against 1 mV. Twice the
   decoupling alone gave 1.35 mV at fast and no settling figure at slow_cold within the bench's
   window, and dummies on the reference side gave 1.59 mV. Every string resistor is now three in
   parallel with 1.56 pF of decoupling, which gives 0.59 to 0.90 mV and settles in 20.5 to 67.5 ns,
   at three times the string current (six DACs draw about 0.35 to 0.6 mA in place of 0.12 to 0.2).

Slicer kickback doubled (open)
   Four times the pair area doubled the input-dependent channel charge, so three slicers with the
   w = 3 µm, l = 0.3 µm pairs kicked the CTLE's output by 7.3 to 9.6 mV against the 5 mV budget
   (slicer bench, schematic). The characterisation read 6.0 mV of kickback at slow, and the
   model's timing margin there fell to 0.139 UI against 0.15 (clean-clone CI at ``2b0044a``),
   while the lanes made no error. Offset and kickback trade at about the square root of the pair
   area. Pairs of w = 2.5 µm, l = 0.25 µm with dummies scaled to their gate area kick by 6.03 mV
   at slow, the characterisation reads 3.5 mV, and the model's margin at slow is 0.210 UI. The
   kickback is still over its budget.

Slicer trim sample too dear for CI
   Each decision of the trim search cost an operating point and a 4.75 ns transient. A run now
   ends at its third decision, because near the trip point the decisions alternate within about
   1 mV and one read is as good as a majority of three, and the untrimmed offset search is gone.
   KLU broke source stepping at fast in 16 of 20 samples and was taken out again. A sample costs
   5.7 to 10.4 CPU s, from 27 to 44.

Logic and model
---------------

Coarse strobe search hopped the gap between windows
   The coarse search stepped the delay by 8 codes, about 90 ps at typical, which is as wide as the
   closed gap between two outer-pattern windows on the long channel. The scan joined two windows and
   centred the strobe in the gap (delay 68 against a gap of 65 to 73 on the model). The logic bench
   failed two of its strobe-phase cases. The coarse step is now 4 codes.

A one-bit inversion widened by a size cast
   The checker's balance step was first written as a count of ``5'(~charged[b] | ones[b])``. The
   cast sizes the expression to five bits before the inversion, so each term added 30 or 31 in
   place of 0 or 1. The logic bench failed, with time-outs, fallback lanes and PRBS errors after
   training in the resume cases, and the run was stopped. The term is now a one-bit variable set
   with a logical not.

Byte stream read symbols it had not been given
   ByteStream returned the decisions of the clock edges in the same 4 ns window as the word it was
   given, but with a flight under about one UI the last odd edge of a window decides a symbol of
   the next word. On an ideal 400 ps channel one odd sample a word was wrong. A step now returns the
   edges of the previous word, and the history holds one word more.

Delay-line bench ended before the slow_cold edge
   With strobe_rx's feedback resistors matched, the limiter's second edge leaves as late as 1.34 ns
   at slow_cold, and the bench ended each code's run 1.35 ns after the last delay, so the output edge
   fell past the end and the rows failed there. Each run now lasts 1.8 ns past the last delay.

Alignment fallback named the whole byte
   Each retry of the alignment step cleared every lock, so one lane without a marker kept the step
   retrying until its time-out and nothing was committed, and FALLBACK named all eight lanes
   (0xff00). The lanes that locked are now committed after the last pairing and only the others are
   named (0x2000 with lane 5 stuck at zero).

Termination calibration kept the middle code
   A sweep in which ``zq_hi`` never changed ran to its time-out and left the trim at 4 (about 119 Ω
   at slow) where code 7 was right. The step now commits the end code that the comparator points to
   and sets its status bit.

Strobe operating point with the duty blocks
   With gmin stepping off, source stepping and the transient ramp both failed at typical in the
   characterisation's strobe run, with a singular matrix in strobe_rx once duty_trim and duty_sense
   were in. The run keeps gmin stepping, where true gmin finds the point in about 6 s.

Duty read before the trim settled
   In the characterisation's strobe run a 5 ns wait after the step from code 0 to 15 left the two
   four-period averages of clk's duty 1.2 ps apart. The wait is 7 ns, and the run fails when the
   two averages differ by more than 1 ps.

Enum state from a conditional
   Icarus 13 refused a state assignment in ``train_seq`` written as a conditional between two enum
   values ("This assignment requires an explicit cast"), which read_slang accepts. The two
   assignments are written as an if and an else.

Resume budget over the training limit
   Found in the budget before any run. A resume whose check, slew step, threshold refine and strobe
   fine search each kept the full step's time-out could spend 10,240 word clocks before falling
   back, and 23,680 with the full training after it, over the 20,000 allowed. The resume keeps the
   stored slew code, which its check has passed, instead of searching the window again, so its own
   steps are 3, 6 and 7 and its worst case is 18,560.

Slew pick moved by the aggressor's level (open)
   With the neighbour's crosstalk scaled by the aggressor's TX-pad level (72.25 mV a symbol unit)
   instead of the victim's RX-pad levels (65.3 mV at slow), training at slow committed slew code 4
   instead of 1, and the model's margin fell from 0.165 to 0.123 UI. At fast_hot it committed code 6
   instead of 0 (0.270 to 0.266 UI). At the old codes the new scaling costs at most 0.004 UI. The
   cause is the slew pick, which keeps the code whose strobe window is widest with no errors over a
   finite count, not the code with the best margin at 1e-12. The scaling was not kept, and the slew
   pick's score is the next step. The strobe's crosstalk has the same kind of scaling, found by
   reading the model and not yet run.

Logic flow
----------

Ripple adders from the kit's adder cells
   ABC's area script with the kit's full-adder cells gave -10.2 ns of setup slack at the slow corner
   before the clock tree, because the error counters became ripple chains of about 1 ns a bit. ABC's
   speed script with no adder map file reached -5.4 ns. Synthesis against the slow Liberty moved the
   slack by under 0.5 ns and was not kept.

Setup at 125 MHz missed at the slow corner
   The flow's repair after the clock tree took the worst setup slack at ss, 100 °C and 1.60 V with a
   5% derate only from -5.68 to -3.90 ns, and the repair after global routing ended at -4.21 ns over
   6,175 endpoints. The paths were deep in the RTL: the checker's charge, count of ones and
   saturating add in one clock (from the pattern register through the plane-flag decode), the
   sequencer's state and commit logic behind chains of 16-bit comparisons, the register read mux and
   write decode behind the address input, the align mux into rx_gear behind the busy select (about
   400 loads), the code outputs behind the same select, tx_gear's half-cycle load with 256 loads,
   and the FIFO's write enables within one clk_rx period. A first checker that counted in one clock
   and added in the next, with the measurement waiting one clock more before it read the counters,
   moved the training at slow_cold to delay 87 (0.126 UI against the 0.15 of timing_margin) in the
   clean-clone CI run at ``aa3fa4c``, because every search point took a clock more, and it was taken
   out. The logic was then restructured so that no step of the training moves by a clock (see the
   timing structure in the logic notes): the checker runs a clock ahead on the FIFO's word, the bus
   is registered, the waits and time-outs count down, the window comparisons are made while the
   errors are counted, and the working codes drive the outputs. The logic bench's check records are
   the same line for line, and the model bench at slow_cold trains to the same codes. With placement
   parasitics and before any timing repair, the worst setup slack at the slow corner went from
   -5.12 ns (TNS -8,198 ns) to -0.83 ns (TNS -5.0 ns), on the register read mux.

Antenna repair reopened the route
   After a clean detailed route (0 violations after 14 iterations) the antenna check found 111
   violations, and the route after diode insertion began at 5,389 violations, which about doubles
   the routing time. Not resolved.

Flow stopped for want of memory beside the lanes
   A flow run beside the clean-clone CI run at ``aa3fa4c`` was killed by the kernel in detailed
   routing, which held 4.2 GB while eight lane jobs held about 2.3 GB each in 24 GB. The lane jobs
   were not touched. When the flow bench comes back into the sign-off, the CI's job count must leave
   its memory free.

Lane
----

Even-phase bits lost in the demux
   The first whole lane at typical gave 11 to 17 symbol errors, all in even symbols sampled at ck2
   falling edges, and each received bit was the AND of the bit sent and the next even bit. The dividers
   in the strobe path put ck2 about 220 ps after the slicer clock, later than in the decision bench,
   and the fastest decisions changed d inside the hold window. Two slow inverters at the demux input
   now hold d back by about 110 ps, which the odd phase affords from its setup. The lane then ran with
   no error. (These inverters were later replaced by a retiming latch; see the odd-phase entry.)

Over-equalised slicer input
   With CTLE boost 6 the outer levels at the slicer input reached ±250 mV, and the top and bottom
   thresholds would have needed more than the DAC's ±160 mV. Boost 4 gives about ±190 mV and thresholds
   of ±125 mV.

Energy counted over held levels
   The first energy window ran to the end of the transient, past the last word launched, so up to
   three words of held levels were divided as if they carried bits. It moved the figure by up to 5% at
   the corners. The window now ends with the last word launched.

Lane CPU time (open)
   A lane run cost 2.8 CPU seconds a bit at typical in the first CI runs and 7.9 to 8.8 s a bit
   (2,528 to 2,818 CPU s) at the five corners in the clean-clone CI run at ``b2b4350``, where eight
   jobs share the cores, against about one. ngspice's own report on the first 20 ns of that run's
   typical deck (run by hand outside the sign-off) shows where it goes: 4,391 time points, nearly all
   held to the 5 ps step limit, 3.7 Newton iterations a point, and 16 to 20 ms of evaluation an
   iteration for the lane's 2,765 MOSFETs, against 0.9 ms for the channel's 8,700 elements alone
   (the channel deck driven from sources) and 4 ms for factoring and solving the 21,683 equations.
   Device bypass saved 14% of the evaluation but changed the decisions during start-up, so it is not
   used. Gear integration changed nothing in the cost. A 10 ps step limit cut the Newton iterations
   by 38% and moved the slicer input by at most 3.4 mV and the decisions by at most 9 ps, about
   what Gear against trapezoidal integration moves them at 5 ps; 20 ps brought 244 rejected steps
   and moved decisions by up to 28 ps. An earlier 30 ns sample ran equally slow with a looser
   reltol or trtol. Over the whole typical lane on the same trained codes, 10 ps gave the
   same errors (0 of 136), eye heights within 0.4 mV, widths within 0.004 UI and energy within
   0.02%, in 1,460 CPU s (4.6 s a bit) with 12,198 time points and 50,957 iterations, while the
   strobe path's clk edge came 7 ps later. The lane and the characterisation now share the 10 ps
   limit, so the model's delays come from the same integration as the lane's. The rest of the cost
   is device evaluation, about 6.5 us a MOSFET an iteration: the six string DACs (720 devices), the
   serializer (633) and the four demuxes (460) are the largest groups. Near one CPU second a bit
   needs fewer devices at each step, not looser numerics. In the clean-clone CI run at ``e047e6b``
   the ten lane runs cost 1,281 to 1,773 CPU s each (3.5 to 5.5 s a bit) and CI took 89 minutes
   with the short channel's lane in it; the mismatch benches would take it over 90, so they are not
   in CI yet. In the clean-clone CI run at ``9962a5e`` the transistor lane cost 864 to 1,239 CPU s
   (2.3 to 3.9 s a bit) and a whole lane job 1,151 to 1,671 CPU s, over the 1,500 cap only for the
   long channel at fast, and CI took 52 minutes. Since ``e047e6b`` the lane's deck changed in the
   driver's slew section and the runs in the characterisation, and the drop in the lane's own CPU
   has not been traced to either.

Characterisation CPU time
   The characterisation at a corner was planned at 3 CPU minutes and took about 25 for the long
   channel alone (1,662 s at typical for both channels); at fast its operating points had not
   finished after 40 CPU minutes. Three causes, three fixes. Every operating point at ff and
   -40 C failed Newton, then both kinds of gmin stepping, before source stepping found it: 55 s a
   point against 10 s with gmin stepping left out, and the same levels to six digits. The channel
   deck's reset before each transient dropped KLU, so the transients ran on Sparse 1.3 at about 2.7
   times the cost. The delay-line sweep ran all 128 codes; it now runs every fourth code and the
   two low bits at both ends of the range (38 codes). The long channel's deck at fast went from
   over 40 minutes to 325 s, and the long channel's whole characterisation at typical takes 537 s
   (run in /tmp outside the sign-off, before the line sweep took 38 codes).

   The plan then capped one channel's characterisation at 300 CPU s, so that a whole lane job fits
   1,500. The channel deck now takes one operating point a slew code at the -1 level and reads the
   -3 level from the first point of each step run, with +1 and +3 by symmetry (both signs agreed
   within 10 µV at typical and fast), 8 operating points in place of 32. The line sweep starts at
   4 ns in place of 8 and keeps 80 ps in place of 150 after each edge's predicted exit, 5% fewer
   time points. On the ``model`` bench (``signoff sim``, long channel, at ``3b4c776``) the
   characterisation then took 326 CPU s at typical, 362 at fast and 364 at slow_cold, split at fast
   as the long channel's deck 121 s, its strobe step 27, the CTLE 13, the DAC 14, the slicers 67,
   the strobe path 78 and the line sweep 42. Its training codes did not move, and the margin moved by
   0.5% at most. Three more cuts were tried and not kept. The long deck's 17 operating points fall
   back to source stepping at about 5.5 s each, and node sets taken from another code's or level's
   solution did not converge any sooner. Codes 1 to 7 with code 0's tail spliced on after 6 ns
   were within 0.16% of the step, but that moved the step-tail figure by more than its own size.
   The strobe path's 8 ns settle depends on its stimulus: a strobe held high for 1 ns before
   toggling settled flat within 0.5 ps, but 9 ps away from the present run's delay, more than one
   delay step at fast. So the cap is still missed (*pending*, characterise_cpu). A coarse-then-fine
   slicer ramp and all eight slew codes in one transient are the next cuts.

Line sweep fitted by bit weights
   A first lean sweep ran 14 codes and fitted a delay for each of the seven bits. At typical the fit
   left 0.8 ps, at slow_cold 8.4 ps: the upper bits' loads slow the edges that their neighbours'
   loads then delay, so the bits do not add. The sweep now measures every fourth code and adds the
   two low bits' increment, the mean of the two ends of the range, which differ by 1.8 ps at
   slow_cold and 4 ps at fast_hot, so the table is off by at most half that at either end. The groups of four codes still step by 41 to 73 ps there, so the model's table is
   not monotonic at every code.

CTLE transfer read with a moving common mode
   The DC transfer that maps slicer-input thresholds back to the source was swept with one floating
   source above a fixed n side, so the common mode moved with half the differential, while the
   slicer run drives both sides about a fixed common mode. After thr_dac was widened the outer ramps
   missed the slicers' trip points, and every model and lane bench of the last clean-clone run
   stopped with "the ramp does not cross the slicer's threshold". Two sources now drive the pads at
   plus and minus half the differential, for the transfer and the AC runs alike.

Outer slicers trip beyond their DAC threshold
   At slow the outer slicers did not trip within 45 mV of their DAC thresholds at codes 7 and 57:
   their input pairs compress a large reference, so the trip point lies further out than the DAC's
   differential. The slicers are now measured at codes 12 and 52, where training puts them (12, 31
   and 51 at typical), with ramps that reach 100 mV outwards. At slow they trip 42 to 45 mV beyond
   the DAC threshold, at fast_hot 4 to 8 mV inside it (characterisation runs in /tmp outside the
   sign-off). The model holds one offset a slicer, so its thresholds are right near the trained
   codes and not across the DAC's range.

Transient stop rounded below its own check
   The decks wrote each transient's stop with five decimals of mantissa, and the run's check asks
   for the stop to within a millionth. The 38-code line sweep's stop at fast (130 ns) and fast_hot
   (138.3 ns) rounded down by more than that, so the model and lane benches stopped there with "the
   transient stopped at 1.3e-07 s of 1.3e-07 s" in a clean-clone run. The stops are now written
   with nine decimals, and a test checks the line deck against a stop that five would round down.

Odd-phase decisions lost at slow
   On trained codes the slow lane gave 10 symbol errors of 136, all on the odd phase, while the
   slicer input read at the clk edges against the trained thresholds decides every symbol right
   (``lane_long``, schematic, clean-clone CI). A replay of that run's receiver from its saved
   TX-pad waveforms, with the decision path's nodes saved, showed a setup failure: the odd msb
   reached the demux's ck2-falling stage only 41 to 50 ps before the edge, and every error was the
   previous odd symbol's bit. The hold delays added for the even phase (the demux's input
   inverters and therm_dec's msb delay) sat in cells that both phases share, and the odd phase
   paid for them. demux4 now has a static retiming latch at its input, opaque while clk is high on
   the even phase and open on the odd phase, and a local ck2 buffer, and therm_dec's delay is
   gone. The ``rx_decision`` bench now drives complementary clocks with the lane's slow edges and
   a longer clk high time than the lane's. It gave 3 odd-phase errors at slow on the old circuit
   and none at the five corners on the new one (schematic). No lane has run on the new
   decision path outside CI.

Timing margin at fast
   The model's margin at fast is 0.137 UI in the clean-clone CI run at ``b2b4350`` and 0.130 UI on
   the 10 ps step limit (the ``lane_long`` bench's characterisation and training at fast, by
   ``signoff sim``), against 0.15. The top eyes are the narrowest there (0.193 UI wide at 1e-12 on
   the even phase), and the fine strobe search centres on the window where every slicer passes its
   PRBS count, which the other eyes bound, so the delay lands two codes late for the top eyes: two
   codes earlier gives 0.185 UI. A fine step that found each kind of eye's window on its own and
   took the narrowest one's centre inside the common window, run on the RTL with that CI run's
   characterisations, gave 0.270 UI at typical (0.273 before), 0.233 at slow (0.290 before) and
   0.314 at slow_cold, and its longer search timed out a step at each of the three; fast and
   fast_hot were not run, because an earlier form of the lowest-slew rule stopped them. It was not
   kept.
   The next attempt was to be a fine search that scores each window at the thresholds a code or two
   inside the trained ones. It was not needed: with the channel characterised at the calibrated
   trim (design-review R20) the margin at fast was 0.266 UI on the old slew section, and on the
   final driver it is 0.226 to 0.266 UI at the five corners (clean-clone CI at ``9962a5e``). Most
   of the miss came from characterising the channel with rx_term at code 4, 82.9 Ω at fast.

Odd-phase top decisions lost at slow_cold
   On the 10 ps step limit, training at slow_cold picked slew code 1 and delay code 58, a UI later
   than the 26 of the run before, and the long channel's lane gave 2 symbol errors of 136 (clean-clone
   CI at ``e047e6b``, schematic). Both are odd-phase symbols of +1 read as +3, each after a -1 on
   that phase. Read at the lane's own clk rising and falling edges against the trained thresholds,
   the slicer input puts every +1 about 30 mV or more below the top threshold, and the eyes are
   91.4 mV and 0.514 UI; the rising edges sit at 0.50 UI and the falling edges at 0.54 UI of the
   symbol (the run saves clk, not clkb). So the error
   is after the slicers' inputs: a slicer, therm_dec or demux4 timing at this corner and delay code,
   of the kind met at slow before the retiming latch. The run also rejected 766 time steps against
   about 50 at the other corners. The lane's clk stays high 519 to 531 ps there (526 ps on average,
   from its saved clk), inside the 560 ps that the ``rx_decision`` bench drives, and that bench gave
   no error in 60 symbols at slow_cold after the run (``signoff sim``, schematic), so its stimulus
   does not reproduce the fault: the next step is a replay of the receiver from the lane's saved
   pad waveforms with the slicers' outputs and clkb saved. In the clean-clone CI run at ``9962a5e``
   training picked slew 0 and delay 26 at slow_cold and the lane made no error.

   The receiver was then replayed at slow_cold from the saved pad and strobe waveforms of the
   clean-clone CI run at ``5ff17ee``, and its decision path from the replay's slicer input and
   clocks. At delay 58 on the trained thresholds an odd +1 after a -1 was read as +3. On that step
   the slicer's qb falls first and q rises 108 ps later through the SR latch's keeper, and the LSB
   passes three more stages, so it reaches demux4 about 100 ps after the MSB. A falling bit must
   raise the first node of demux4's rising-edge stage through two series PMOS, which needs 84 to
   106 ps of lead at ss and -40 °C, and the LSB came 20 to 99 ps ahead. Only the divider phase that
   puts the odd +1 on rising ck2 edges shows it. Taking the inverted middle decision from the
   slicer's qb sped this step by 250 ps but made the opposite step (+1 to -1) late, because qb
   rises through the keeper, and wider demux devices loaded the latch more than they cut the setup.
   ck2 now reaches the demux stages through four more inverters (about 130 ps later at slow_cold),
   and the decoder's LSB pull-ups are 3 µm. The replay at delay 58 then makes no error with a
   least lead of 237 ps, and the ``rx_decision`` small-overdrive case makes none at the five corners
   and six crossings (5 of 60 at slow_cold before).

Model heights above the lane's middle eye at slow and slow_cold (open)
   With the new slew section the model's eye heights on the long channel's lane symbols, read at the
   lane's own clk and clkb edges, are 17.6% above the lane's at typical, 26.4% at slow and 50.9% at
   slow_cold, against 20 (clean-clone CI at ``611bf29``, schematic lane, model on that run's
   characterisation). The run at ``9962a5e``, with the shorter line sweep, gave 17.6%, 39.6% and
   50.9%, so the row is *pending*. The middle eye sets each figure: at slow_cold the lane reads 60.5 mV at the
   clock edges (84.4 mV at its best phase) where the model reads 91.3 mV (100.7 mV). Its lowest +1
   samples are +1 symbols that follow a -3 to +3 pair (24.6 and 31.6 mV against about 70 mV for the
   others), and its highest -1 sample is the first counted symbol. The model builds every transition
   from one normalised -3 to +3 step, so anything that the MSB and LSB units do differently, which a
   -1 to +1 transition shows because both planes switch the opposite way, is not in it. Read at
   each symbol's centre after the latency, the lane's samples differ from the model's by 6.0 to 9.6 mV
   rms for each level, and a fit of that difference on the symbol and its five predecessors leaves
   6.5 mV rms, so most of it is not linear ISI that the model has with other weights. Before this
   driver, at best phase, the figure was 12.4% at slow_cold.

   A study of that run's saved waveforms at slow_cold, typical and fast (scripts outside the
   project, four short ngspice runs on copies of the channel deck) found two causes of about the
   same size. First, the lane drives its neighbouring lane with a PRBS, but ``model_eyes`` builds
   the model's waveform without that aggressor. With it, at the lane's own lead of 8.41 UI at the
   TX pads and its pad level of 72.2 mV a symbol unit, the model's middle eye at slow_cold falls
   from 91.8 to 76.5 mV. Second, an MSB-only or LSB-only transition is not a scaled full step.
   The four levels are equally spaced to 0.2% and the 50% delays agree within 4 ps, but near the
   top of the TX edge the LSB-only step departs from a sixth of the full step by up to 4.5 mV a
   unit, and this reaches the slicer about one symbol later. Built from an MSB-only and an
   LSB-only step, the model's middle eye reads 79.8 mV, and with both corrections 64.5 mV against
   the lane's 60.5 mV (6.5%); at typical 77.2 against 75.0 mV and at fast 81.9 against 79.6 mV.
   The lane's own RX-pad waveform passed through the model's CTLE matches the lane's slicer input
   to 1.6 mV rms, so the CTLE, rx_term and slicer kickback are not the cause. A plane-step fit
   that used the +1 to +3 step while the MSB is high fitted worse (17.5%), so the mechanism is not
   pinned down. The characterisation drives the predrivers from sources while the lane drives them
   from the serializer, which may skew the planes, but the lane does not save the serializer's
   outputs. The fixes are the aggressor in the model's reading, which costs nothing, and the two
   plane steps in the channel deck, about 12 CPU s a step, or about 100 s a corner for an LSB-only
   step at every slew code. Slow and fast_hot were not studied.

   The model's reading now carries the lane's aggressor. It leads the victim by the victim's
   TX-pad latency, read where the TX pads cross zero between opposite symbols, less the
   aggressor's own pad delay from the characterisation's neighbour step (7.9 to 8.5 UI over the
   corners), at the aggressor's TX-pad level of 72.25 mV a symbol unit on the long channel and
   69.02 mV on the short. In the clean-clone CI run at ``a1eb679`` the figure is 13.0% at typical,
   31.9% at slow, 3.7% at fast, 27.4% at slow_cold and 5.9% at fast_hot, so ``model_agreement``
   still misses at slow and slow_cold (*pending*). The plane steps are not in this work. The same
   study showed that the link model's statistical eye and byte stream scale the neighbour's
   response by the victim's RX-pad levels (about 62.6 mV a unit) instead of the aggressor's
   TX-pad level, about 13% too little crosstalk (*pending*, ``model_neighbour_level``).

Model figures on the unrounded characterisation (open)
   The model and lane benches pick the boost and the lowest slew code and print the margin on the
   characterisation as it is in memory, while training runs on the saved file, which rounds it. The
   typical bathtub redrawn from the file reads 0.284 UI where the bench printed 0.282 (clean-clone
   CI at ``e047e6b``). The benches are to build their model from the saved file, so that every
   figure and the training see the same numbers.

Model eyes closed at the ff corners
   The model bench gave -0.53 UI at fast and -0.30 UI at fast_hot at boost 5, while the fast_hot
   lane ran clean with 0.43 UI eyes and the model within 3.1% of its heights on its own symbols. The
   boost was picked by the tallest worst-case eye, and at ff, where the driver's edges are faster,
   boost 5 over-equalises: the first post-cursor is -106 mV against +50 mV for the third, and the
   worst eye is about 0.04 UI wide at 1e-12. The boost is now the one whose narrowest eye is widest
   at one threshold and at the thresholds a DAC code either side, because training places a
   threshold to about a code and at fast_hot boost 4 lost 0.24 UI of margin to one code. That gives
   boost 3 at typical, fast and fast_hot and boost 2 at slow and slow_cold. Trained on the RTL with
   the characterisations of the last clean-clone CI run (outside the sign-off), the margins became
   0.312 UI at typical, 0.266 at slow, 0.174 at fast, 0.290 at slow_cold and 0.209 at fast_hot.
   Training also ends at slow_cold now, with only the termination step timed out (see zq_cal).
