gm_cell, the unit transconductor
================================

Design
------

gm_cell is the one transconductor of the filter. It has two mirrored halves, a and b, each the self-biased inverter amplifier of the reference paper (CMOS Low-voltage Filter for RFID Reader Using a Self-biased Transconductor, section 2, figure 3). Half a takes inp on its input inverter M1a and M2a and inn on its output inverter M3a and M4a, and drives outp. Half b takes the inputs crossed and drives outn. The input inverter's drain is the self-bias node, which drives the gates of every tail segment of its half. gm_cell_single is half a alone with the same code logic, kept for the gain comparison.

MC1 and MC2 are wide switches that tie the upper and the lower tail nodes of the two halves together. With the tail nodes tied, the tail is a virtual ground for the differential signal. The bias nodes of the two halves then move in opposite senses and their effects on the shared tail cancel. Weak links left the bias node in the signal path, and Gm at the top code fell to half between DC and 1 MHz (design review, change C1).

Each output carries a common-mode load of four inverters fed from the tail nodes of its own half, one with its input tied to its output and one cross-coupled from the other output. The load inverters run in strong inversion with long channels at about a quarter of the main inverter's gm. The cross-coupled inverter is 1.42 times the diode-connected one, which cancels most of the output inverter's conductance and leaves 0.11% to 0.93% of Gm over 30 mismatch samples at tt, slow and fast.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input, at the common mode of the filter nodes
   * - outp, outn
     - out
     - differential output current, driven into outp for a positive input (gm_cell_single has out)
   * - coarse1, coarse0
     - in
     - bank select, coarse1 is the most significant bit of the code
   * - fine4 to fine0
     - in
     - fine bits inside the bank, fine0 is the least significant bit of the code
   * - vdda, vssa
     - supply
     - 1.2 V analog supply and its return

Code
~~~~

The code has seven bits. Each half has a pmos and an nmos tail, each of four banks. A bank is a base segment and five binary fine segments, every one gated by the bias node. The bank's select switch sits between the rail and all of its segments, and each fine segment has its own bit switch on the tail node side, so every segment is in series with a switch. The coarse bits pick one bank through a decoder of four NOR gates. Fine bit i adds 2.7% times 2^i of the bank's start, and bank c + 1 starts two fine steps above the top of bank c. Code complements and the decoder run on VDDA.

Every segment of a bank has the same length and is built from units 0.3 um wide, which the generator merges into gates of up to 5 um (section Second pass). In a probe of single devices near threshold outside the repository, the conductance per square moved by up to 33% between widths of 0.15 um and 2.4 um at the fast corner, and that of the nmos by up to 35% between lengths of 3 um and 50 um. Binary weights drawn at different widths broke monotonic Gm (design review, change C3). The price is long tail devices, up to 118 um for bank 0 of the nmos tail, which set the width of the layout.

Sizes
~~~~~

The sizes live in cells/write_cells.tcl, which writes both schematics. The layout reads them from the schematic.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Fingers
   * - Input inverter M1 (pmos), M2 (nmos)
     - 40 / 1, 20 / 2
     - 8, 4
   * - Output inverter M3 (pmos), M4 (nmos)
     - 40 / 1, 20 / 2
     - 8, 4
   * - CM load, diode-connected (pmos, nmos)
     - 4 / 4, 2 / 8
     - 1, 1
   * - CM load, cross-coupled (pmos, nmos)
     - 5.68 / 4, 2.84 / 8
     - 1, 1
   * - Tail links MC1 (pmos), MC2 (nmos)
     - 20 / 0.13
     - 4
   * - Tail segments
     - units of 0.3 merged into gates of up to 5, length per bank
     - 1 to 37 units

Layout
------

layout/gm_cell.py places the input devices of both halves in one common-centroid row per device kind, with a dummy at each end, each device next to its twin of the other half. The CM-load devices and the tail links sit in the middle of those rows. The tail segments fill folded rows above and below, half a mirrored by half b about the cell's centre line, and the code logic forms two rows at the top edge, where the code bits enter. Every nmos row sits in a p+ ring on vssa and every pmos row in an n+ ring on vdda.

Normal operation
----------------

The figures below come from ``make signoff`` (``signoff run signoff/rx_filter.toml``) on the extracted netlists of this commit, at the five corners of the locked limits. Gm is the current into outp per volt of differential input, read by an AC analysis at 1 MHz with the outputs shorted together and the inputs at the output common mode. Each bench first finds the code nearest 50 uS by a binary search, which relies on monotonic Gm.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - slow
     - fast
     - sf
     - fs
   * - Gm at top code, uS (at least 57.5)
     - 135.9
     - 69.9
     - 263.7
     - 138.1
     - 134.1
   * - Gm at bottom code, uS (at most 43.5)
     - 18.2
     - 8.6
     - 40.7
     - 18.7
     - 17.7
   * - Monotonic (1)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Largest step in the window, % (at most 3)
     - 2.50
     - 2.27
     - 2.77
     - 2.50
     - 2.57
   * - Code nearest 50 uS
     - 58
     - 102
     - 10
     - 57
     - 60
   * - DC gain, dB (at least 40)
     - 45.6
     - 42.5
     - 54.6
     - 46.6
     - 44.8
   * - Chord Gm at 15 mV against small signal, % (at most 1)
     - 1.11
     - 0.73
     - 1.85
     - 1.09
     - 1.12
   * - Power-up, common mode, % (at most 2)
     - 0.04
     - 0.13
     - 0.01
     - 0.06
     - 0.02
   * - Power-up, supply current, % (at most 2)
     - 0.007
     - 0.042
     - 0.057
     - 0.015
     - 0.004
   * - Gain over gm_cell_single, dB (stretch, at least 5.5)
     - 11.6
     - 9.7
     - 18.9
     - 12.7
     - 10.8

The rows over 30 mismatch samples come from the same run.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - slow
     - fast
   * - Net output conductance, % of Gm (0 to 1), least and greatest
     - 0.51, 0.67
     - 0.80, 0.93
     - 0.11, 0.33
   * - Supply rejection, dB (at least 57), worst and median
     - 49.7, 56.8
     - 48.6, 55.7
     - 47.1, 54.5

The layout of gm_cell is 84,829 um2 with 4.27 pF of extracted wiring capacitance, and that of gm_cell_single 44,240 um2 with 2.28 pF. The long tail devices set the width, and much of the wiring capacitance is their gate poly.

The gain over gm_cell_single is larger than the 6 dB of equations (3) and (7) of the reference paper, because the CM load of gm_cell cancels most of its output conductance and gm_cell_single has no such load.

Special cases
-------------

Supply rejection
~~~~~~~~~~~~~~~~

The cell misses its supply-rejection row by 8 to 10 dB in the worst sample, and it is the main open risk of the design. Without mismatch the schematic rejects VDDA by more than 130 dB and the extracted layout by 72.7 dB at tt. VDDA ripple moves the upper tail node and the common mode of every node, and each device of the output inverter turns that into a current in proportion to its gm. The two halves cancel this current only as far as their output inverters match.

benches/psrr_groups.tcl splits the rejection by device group. It runs gm_psrr on the schematic at tt with mismatch in one group at a time over 20 samples, and prints the rms and worst figure of each group.

.. list-table::
   :header-rows: 1

   * - Group with mismatch
     - rms (dB)
     - worst of 20 (dB)
   * - Output inverter nmos, M4
     - 61.3
     - 55.3
   * - Output inverter pmos, M3
     - 66.0
     - 61.0
   * - CM load nmos
     - 82.7
     - 74.8
   * - Input inverter nmos, M2
     - 85.8
     - 79.8
   * - CM load pmos
     - 88.2
     - 80.3
   * - Input inverter pmos, M1
     - 90.0
     - 84.4
   * - Tail segments and switches
     - 112.5
     - 104.6
   * - Code logic and tail links
     - 132.6
     - 132.3

The groups add to 60.0 dB rms, so the output inverter sets the figure, its nmos M4 first. The input inverter sits inside the self-bias loop and costs little alone. In one sample of a probe outside the repository, its mismatch and that of the output inverter together cost about 1.5 dB more than the output inverter alone, which we read as a shifted bias point changing how much supply current each half draws.

On the same 30 seeds, the schematic gives 53.4 dB in the worst sample at tt where the extracted netlist gives 49.7 dB, so the layout costs about 4 dB that we have not yet traced. In a sizing probe that we did not keep in the repository, M4 at 180 um2 and M3 at 90 um2 raised the worst sample at tt to 57.9 dB on the schematic, but cut Gm at the top code at slow to 42 uS, under its row. A later sizing pass, with the gmc tool, has to trade the output inverter's area against the slow corner's Gm range.

Large signal
~~~~~~~~~~~~

gm_large steps the input to +15 mV and -15 mV and reads the output current 0.3 us later, about the replica's integration window, and compares the chord Gm with the one from steps of 0.5 mV. The cell compresses by 1.1% at tt and 1.85% at fast against 1%. At the low codes of the fast corner the tail of each half limits the current, so the input and output inverters of a half share a nearly fixed current like a differential pair. The fix is more overdrive in the output inverter or a stiffer tail at the signal frequencies, and both are left to the sizing pass.

Held code
~~~~~~~~~

The second review of the plan asked how far Gm moves at a held code. benches/gm_held.sp finds the code nearest 50 uS, then moves VDDA up by 30 mV and the temperature up by 10 C with the code held. We ran it on the schematic with ``tclsh benches/standalone.tcl gm_held``.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - VDDA + 30 mV
     - Temperature + 10 C
   * - tt
     - 58
     - +7.37%
     - -3.59%
   * - slow
     - 102
     - +8.83%
     - -1.59%
   * - fast
     - 10
     - +6.23%
     - -5.10%
   * - sf
     - 57
     - +7.25%
     - -3.57%
   * - fs
     - 60
     - +7.49%
     - -3.60%
   * - ss_cold (ss, 1.08 V, -40 C)
     - 83
     - +13.07%
     - -2.81%
   * - ff_hot (ff, 1.08 V, 85 C)
     - 73
     - +6.93%
     - -2.54%

Gm follows the overdrive of the inverters, so it rises by 0.2% to 0.44% for each millivolt of VDDA at a held code. The baseband must retune before every receive slot, and between searches VDDA may move by at most 10 mV and the temperature by at most 5 C (design review, S2).

Common mode
~~~~~~~~~~~

benches/gm_common_mode.sp moves both inputs together at the code nearest 50 uS and reads the output common mode with the outputs shorted together. We ran it on the schematic with ``tclsh benches/standalone.tcl gm_common_mode``.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Gain at 10 Hz
     - Gain at 1 MHz
   * - tt
     - 58
     - 0.76
     - 4.34
   * - slow
     - 102
     - 0.73
     - 3.52
   * - fast
     - 10
     - 0.81
     - 3.23
   * - sf
     - 57
     - 0.77
     - 4.19
   * - fs
     - 60
     - 0.76
     - 4.49
   * - ss_cold
     - 83
     - 0.81
     - 3.72
   * - ff_hot
     - 73
     - 0.70
     - 3.58

With a gain below 1 at DC the cell settles its own common mode, but at 1 MHz the self-bias loop no longer follows and the weak CM load leaves a gain of about 4. Two cells in a gyrator loop would then have a common-mode loop gain well above 1 at 1 MHz. lpf5 must show that the common-mode loops of the ladder are stable before this load is kept (signoff/pending).

Common-mode loop
~~~~~~~~~~~~~~~~

benches/gm_cm_loop.sp wires two cells as a gyrator, cell a from node x to node y and cell b from y back to x with its inputs crossed, at the code nearest 50 uS. Node x carries 10.7 pF and node y 16 pF per side, the L4 internal node and node 5 of the plan's ladder, its smallest gyrator pair. A common-mode current goes into x, and the bench prints cm_peaking_db, the peak of the common-mode voltage at x from 100 Hz to 100 MHz over its value at 100 Hz, with 50 points a decade. Each cell inverts its input common mode, so the pair is a positive common-mode loop.

.. list-table:: cm_peaking_db, sign-off run on the extracted netlist and schematic run
   :header-rows: 1

   * - Condition
     - Extracted
     - Schematic
     - Frequency of the peak, schematic
   * - tt
     - 6.2 dB
     - 6.4 dB
     - 132 kHz
   * - slow
     - 1.2 dB
     - 0.9 dB
     - 151 kHz
   * - fast
     - 0 dB
     - 0 dB
     -
   * - sf
     - 12.0 dB
     - 13.0 dB
     - 132 kHz
   * - fs
     - 3.3 dB
     - 3.4 dB
     - 138 kHz
   * - ss_cold
     - 0 dB
     -
     -
   * - ff_hot
     - 0 dB
     -
     -

The extracted figures come from ``signoff run signoff/rx_filter.toml`` on the commit that added the bench, and the schematic ones from ``signoff sim signoff/rx_filter.toml gm_cm_loop --schematic`` at each corner. The row is at most 3 dB at every corner and crossing, so it is open at tt, sf and fs. The peak lies near 140 kHz, where the bias node no longer follows and the cell's common-mode gain has risen towards 4. With 11.5 pF on both nodes the same bench gives 13.2 dB at tt on the schematic, so the larger capacitance at node y damps the loop.

Crossings
~~~~~~~~~

Every cell row also runs in the sign-off at the two crossings of the plan, ss_cold (corner slow at -40 C) and ff_hot (corner fast at 85 C and 1.08 V), on the extracted netlist. The mismatch rows run there without samples. The figures below come from ``signoff run signoff/rx_filter.toml`` on the commit that added these rows.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold
     - ff_hot
   * - gm_top, at least 57.5 uS
     - 91.8 uS
     - 109.0 uS
   * - gm_bottom, at most 43.5 uS
     - 11.9 uS
     - 13.6 uS
   * - gm_monotonic
     - 1
     - 1
   * - gm_step, at most 3%
     - 1.81%
     - 2.58%
   * - gm_gain, at least 40 dB
     - no figure, the open-loop gain is not positive
     - 38.1 dB
   * - gm_conductance, 0 to 1%
     - -0.34%
     - 1.34%
   * - gm_large, at most 1%
     - 1.81%
     - 0.79%
   * - gm_psrr without mismatch, at least 57 dB
     - 74.1 dB
     - 75.8 dB
   * - gm_powerup, common mode and current, at most 2%
     - 0.49%, 0.48%
     - 0.02%, 0.001%
   * - gm_cm_peaking, at most 3 dB
     - 0 dB
     - 0 dB

The extracted cell converges at every code at ss_cold, where the schematic run outside CI stopped at code 37. Both crossings keep failures, which signoff/pending lists. At ss_cold the cross-coupled load outweighs the output conductance, so the net conductance turns negative and the gain bench refuses the run. At ff_hot the load cancels too little. The spread of the cell's own output conductance over temperature is wider than one ratio of the load can follow.

Second pass
-----------

The second review of the cell (design review, R10 and R11) asks for a compact tail, common-mode control that damps a gyrator pair to at most 3 dB of peaking at every corner and crossing, and a cell under 20,000 um2. We studied both on the schematic before drawing anything. The study generators are copies of cells/write_cells.tcl that we did not keep in the repository, and every figure below comes from schematic runs of gm_code.sp and gm_cm_loop.sp at the seven conditions of benches/standalone.tcl.

Compact tail
~~~~~~~~~~~~

The present tail puts 14,092 um2 of gate on the two bias nodes. Its small conductances come from long fingers, one step of 2.7% of the bank start per finger, with 37 fingers in the base. A compact tail makes a unit of several steps and builds the small fine bits from series stacks of units, so the lengths shrink by the number of steps in a unit.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Construction
     - Gate on the bias nodes
     - Devices
   * - Present
     - one finger per step, base of 37 fingers, both tails coded
     - 14,092 um2
     - 248
   * - Stacked
     - unit of 16 steps, fine bit i a stack of 16/2^i units, base of 2 units and a stack of 4, both tails coded
     - 461 um2
     - 744
   * - Stacked, unit of 4 steps
     - as stacked with a unit of 4 steps and a bottom conductance of 0.0098 instead of 0.0118
     - 1,320 um2
     - 504
   * - nmos only
     - nmos tail coded as stacked, pmos tail one fixed device of W/L 64/1 per half, wider gaps between banks
     - 1,987 um2
     - 394

.. list-table:: Code rows and peaking of the candidates, failures in brackets
   :header-rows: 1

   * - Condition
     - Stacked, unit of 4 steps
     - nmos only
   * - tt
     - monotonic, step 2.27%, 0 dB
     - monotonic, step 2.85%, 0 dB
   * - slow
     - [not monotonic], step 1.86%, [no figure]
     - monotonic, step 1.74%, 0 dB
   * - fast
     - monotonic, step 2.32%, 0 dB
     - [not monotonic], [step 3.46%], [6.06 dB]
   * - sf
     - monotonic, step 2.27%, 0 dB
     - monotonic, step 2.48%, 0 dB
   * - fs
     - monotonic, step 2.27%, 0 dB
     - [not monotonic], [step 3.18%], 0 dB
   * - ss_cold
     - [not monotonic], step 2.33%, 0 dB
     - [not monotonic], step 2.00%, 0 dB
   * - ff_hot
     - monotonic, step 2.27%, 0 dB
     - monotonic, step 2.12%, 0 dB

Both candidates keep the top and bottom codes inside their rows at every condition. Both remove the common-mode peaking wherever the bench gives a figure, at tt and sf as well, where the present cell peaks by 6.4 dB and 13.0 dB. We read this as the bias node, with a tenth of the gate or less, following the loop again, but we did not measure the bias node's own bandwidth. The stacked candidate's run at slow lost its operating point at code 64 of the search, so it gives no peaking figure there.

Neither candidate holds every code row yet.

- With the unit of 16 steps, every bank boundary of the stacked candidate steps down, by up to 7.1% at tt and 20.3% at ss_cold. The conductance per square changes with length, and the bank lengths now reach down to 0.5 um. A unit of 4 steps leaves drops of 1.0% at slow and 3.7% at ss_cold. The error at a boundary differs so much between the corners that no single gap between banks clears all of them, since fs already takes a 2.2% step at the same boundary.
- The nmos-only candidate steps by 3.96% at fast and 4.21% at fs on fine bit 0 of bank 0, and falls at the carries into codes 8, 16 and 24 at fast. The bias node moves by 11 mV between codes 0 and 1 there, and a long idle stack behind a tail-side switch leaks gate current that depends on the bit. We read this as the cause but have not proven it. Moving the bit switches to the rail side cured fast and fs but broke ff_hot, where bit 0 of bank 0 then adds nothing.
- Series stacks add a device and a node for every unit, so both candidates have more devices than the present cell, which works against the run time that the review also asks to cut.

Common-mode load
~~~~~~~~~~~~~~~~

A stronger CM load is the other way to damp the pair. We scaled the load's widths by 2, 4 and 8 at constant length and retuned the cross-coupled ratio so that the net conductance at tt without mismatch stays near 0.45% of Gm. The mismatch samples use the kit's mismatch models with the seeds 1 to 30 of the sign-off, and on the unchanged cell they reproduce its gm_conductance figures digit for digit.

.. list-table::
   :header-rows: 1

   * - Load
     - Peaking, five corners
     - Peaking at ss_cold
     - Net conductance at fast, 30 samples
     - Gm at the top code at slow
     - Load gate area
   * - 1 x, ratio 1.42
     - up to 13.0 dB
     - 0 dB
     - 0.04% to 0.36%
     - 69.9 uS
     - 155 um2
   * - 2 x, ratio 1.242
     - 0 dB
     - 6.6 dB
     - -0.16% to 0.27%
     - 67.3 uS
     - 287 um2
   * - 4 x, ratio 1.134
     - 0 dB
     - 0 dB
     - -0.25% to 0.33%
     - 62.6 uS
     - 546 um2
   * - 8 x, ratio 1.079
     - 0 dB
     - no figure
     - -0.38% to 0.41%
     - 54.3 uS
     - 1,065 um2

The stronger load lowers the cell's common-mode gain at 1 MHz from about 4 to 2.5, 1 and 0.55. But the net conductance is the small difference of two larger conductances, and at the same area per strength its spread grows as the square root of the strength. Every stronger load turns negative at fast in some samples, which the gm_conductance row forbids. Keeping today's spread at 4 x would need about 2,500 um2 of load gate. The load also draws from the tail nodes, so Gm at the top code at slow falls, under its row at 8 x.

The compact tail damps the pair without touching the conductance row, so it is the route we take.

A third candidate, pairs, keeps the present construction but makes a unit of two steps, so every length halves. Fine bit 0 is a series pair of units, the other bits and the base are units in parallel, and one step is 1/36 of the bank start. It has 264 devices and 3,461 um2 of gate on the bias nodes, a quarter of the present gate. With gates of at most 1.2 um and gaps of 3, 2 and 3 steps between the banks, it held every code row at six of the seven conditions, and gm_cm_loop read 0 dB at all seven. At ff_hot the operating point at code 39 did not converge.

We then wrote it into cells/write_cells.tcl and drew it. The layout passed DRC and LVS at 592 by 110 um, 64,900 um2, still over the area row, because bank 0's base now has five gates of 57 um. On the schematic over the sign-off's rows, runs at several corners and samples lost their operating point (gm_code at ff_hot, gm_large at tt, one sample of gm_conductance and of gm_psrr at tt). A relative tolerance of 1e-4 cured gm_code and gm_large but not every sample, gm_large at tt rose to 1.45%, and gm_psrr's worst sample at slow was 49.6 dB. Rows that the present cell meets would have been lost, so we kept the present cell and did not commit the candidate.

The candidate studies also showed that the present generator merges the 0.3 um units of a segment into gates of up to 5 um, for example three gates of 3.7 um in a base, so the tail segments are not drawn at one gate width as the section Code says. With every unit as its own 0.3 um gate, Gm at the bottom code rose by 13% at tt and by 20% at fast, so the gate width of each segment must be fixed together with the next tail.
