Design review findings
======================

We keep one row for each finding of the review of the plan (Design review of the channel filter plan). Each row says what fails, how badly, what the plan now does about it, and which test or run in this repository shows that the fix holds. A row that belongs to a block we have not built yet names that block as a later part.

The gm_cell rows come from the cell benches that the sign-off run measures at every corner. These are gm_code, gm_small_signal, gm_powerup and gm_cm_loop. gm_code also measures the rows gm_gain and gm_large at the code its scan finds, and gm_small_signal measures the rows gm_conductance and gm_psrr in shared runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gm rises less and less with tail conductance, so six binary tail bits give steps of 14% to 68% at the low codes of the fast corner and stop rising near full scale. The tuned edge then lands 13% low or 21% high.
     - critical
     - Seven bits. Two coarse bits pick one of four tail banks in constant ratio and five fine bits add binary segments inside the bank. Tail segments are drawn in fingers of at most 5 um.
     - gm_code in the sign-off run, with Gm at the top and bottom codes, monotonic Gm and the largest step at most 3% at every corner.
   * - R2
     - The replica integrates a 52 mV input while the filter works at small signal. Its large-signal Gm is 4% to 11% low, so the loop tunes high and the edge reaches 1.55 MHz at ss and -40 C.
     - critical
     - The replica input is at most 15 mV. The comparator stores its output offset, and the residual offset stays under 2% of V_ref.
     - The row gm_large in the sign-off run, with Gm at 15 mV within 1% of the small-signal Gm at every corner. Later part: tuner, for the comparator offset over mismatch.
   * - R3
     - Six transients of the whole extracted macro in every run, over 270 runs, take far longer than CI allows.
     - critical
     - The tuned bench searches on the extracted tuner alone, then runs .op, .ac and .noise on the macro at the code it found. Only supply_rejection and passband_edge run over mismatch, and they share their runs. Each run stays under 20 s.
     - CI prints its wall time. Later part: rx_filter, for a timed run of tuned on the extracted macro. The filter alone with ideal tuning (bench best, lpf5 note) takes 300 s to 450 s a run on one core, nearly all of it in the operating points of its code search, so the tuned bench cannot search on the filter itself.
   * - R4
     - Node loss is left out of the budget. A 4% loss per node moves the tuned edge to 1.285 MHz with 1.03 dB of ripple, and a large k makes the replica over-tune by several times the loss.
     - critical
     - Cell DC gain at least 40 dB, net output conductance between 0 and 1% of Gm over mismatch, k between 1.5 and 3, and a prototype predistorted for the measured loss.
     - The rows gm_gain and gm_conductance in the sign-off run. tests/gmc.test, cases gmc-3, in which the predistorted Gm-C deck with 1% and 3% of node loss lands on the lossless edge and ripple in ngspice and the plain one misses.
   * - R5
     - A CM load whose tails follow the bias node has a second, low-current DC state that a supply ramp from 0 V reaches at tt. Benches that start from .op never see it.
     - major
     - The CM-load inverters take their supply from the tail nodes of their own cell. A power-up bench ramps VDDA from 0 V, and tuning starts after the settling time it gives.
     - gm_powerup in the sign-off run, for the cell at every corner, and lpf5_powerup for the filter on its schematic at every corner, with the code held at 64. Runs of lpf5_powerup at tt, slow and fast ended within 0.002% of the operating point, and the common mode of the filter came within 2% about 11 us after the end of the 1 us ramp. The layout of lpf5 is a later part.
   * - R6
     - The ladder carries a current at some internal nodes to the output with gain, so the 11 cells cost 12.3 dB of supply rejection, not 10 dB. Output inverters of ordinary size reach only 47 dB in the worst of 30 samples.
     - major
     - Each cell with its CM-load share rejects supply ripple by at least 57 dB in every one of 30 samples at tt, slow and fast. The cell is sized from a mismatch probe before it is drawn, and the layout avoids any gradient shared by all cells.
     - gm_psrr in the sign-off run, over 30 samples at tt, slow and fast. Later part: rx_filter, for supply_rejection over mismatch.
   * - R7
     - The SAR truncates, so its error runs from zero to a full step on one side. With a 4.6% step at the fast corner the edge can fall to -7.6% against a window of -7.2%.
     - major
     - The tool raises k by half a fine step.
     - tests/gmc.test, case gmc-4.2, for k with its half step against a hand calculation. Later part: rx_filter, for passband_edge over mismatch at the fast corner.
   * - R8
     - The spur bench put 15 uV of ripple against a spur limit of 0.15 uV, below the simulator's default tolerances. Its figure left out the signal gain, and without mismatch the spur is zero by symmetry.
     - major
     - Ripple of about 10 mV, tight tolerances, .four over whole periods, the same quantity as supply_rejection, five mismatch samples, and a run without injection at least 20 dB under the limit.
     - Later part: spur bench.
   * - R9
     - The replica input and V_ref were taken from a fraction of VDDA while the filter nodes sit at the inverter trip point. The offset shifts the replica Gm in the same direction as R2.
     - minor
     - Replica input and V_ref are built around vcm from a diode-connected CM-load inverter.
     - Later part: tuner, for the code against a control-script search at every corner.

Changes to the plan
-------------------

These changes came out of the first cell's probes. Each keeps the plan's intent, and each is written down here with the case that forced it before the cell that carries it is signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Change
     - Case that forced it
     - Severity
     - Change made
     - Covered by
   * - C1
     - With weak links MC1 and MC2 between the tail nodes of the two halves, the self-bias node carries the signal and sets a pole-zero pair between 3 kHz and 300 kHz. Gm at 1 MHz was half of Gm at DC, inside the passband.
     - critical
     - MC1 and MC2 are wide switches that tie the tail nodes of the halves together, so the tail nodes are a virtual ground for the differential signal. At the code nearest target at tt on the schematic, Gm is now 7% higher at DC than at 100 kHz, falls by 2.2% from 10 kHz to 1 MHz and by 0.1% from 100 kHz to 1 MHz, with 0.3 degrees of phase lag at 1 MHz. The remaining step below 10 kHz is left for the lpf5 ripple run to judge.
     - gm_code measures Gm by an AC analysis at 1 MHz, so a doublet in the band moves every code row.
   * - C2
     - Gm of the cell is read with the inputs at the output common mode. Inputs referred to outp alone draw their gate current through the output short and read as 45 dB of supply rejection with no mismatch.
     - major
     - Every cell bench drives the inputs from a buffer of the output common mode, as the filter nodes do.
     - gm_psrr gives no supply current without mismatch at tt.
   * - C3
     - Segments of one bank drawn at different widths, or at different lengths for the nmos tail, differ by up to 35% in conductance per square near threshold, which broke monotonic Gm at the fast corner.
     - major
     - Every tail segment of a bank uses the same length and units 0.3 um wide, which the generator merges into gates of up to 5 um (gm_cell, the unit transconductor, section Second pass). Bank c + 1 starts two fine steps above the top of bank c.
     - gm_code, monotonic and largest step at every corner, and the crossings run of the cell note.
   * - C4
     - A CM load of ordinary inverters in moderate inversion spread the net output conductance over 1.6% of Gm in 30 mismatch samples, against a window of 1%.
     - major
     - The CM-load inverters run in strong inversion at a quarter of the main inverter's gm, with long channels. The cross-coupled pair is 1.42 times the diode pair. This costs common-mode control at high frequency. The cell's gain from input to output common mode is 0.70 to 0.81 at 10 Hz but 3.2 to 4.5 at 1 MHz over the corners and crossings (gm_cell, the unit transconductor, section Common mode), so the common-mode loop of two cells in a gyrator needs a stability run in lpf5 before this load is kept.
     - gm_conductance over 30 samples at tt.
   * - C5
     - With the lean tail the self-bias loop follows a 15 mV step within the 0.3 us of the large-signal row, the two bias nodes part by up to 0.66 V, and the halves compress like a differential pair on the current that M8 fixes. The chord Gm at 15 mV was 3.3% under the small-signal Gm at tt and 8.7% at the cold slow crossing on the schematic, before the capacitor (gm_cell, the unit transconductor, section M8's region).
     - major
     - A MIM of about 2 pF between the two bias nodes holds their difference through the window and leaves their common mode, and with it the self-bias loop of a gyrator pair, as fast as before. Gates to the rails held both and met the row at fast, but the common mode of a gyrator pair then peaked by 5.1 dB at fast.
     - gm_large and gm_large_ss_cold at every corner and crossing, with gm_low_frequency_step and gm_cm_peaking for the loop.

Second review
-------------

The second review of the plan named three cases. We ran the shortest simulation that shows each where a block exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The replica integrates V_in plus the input offset of its own gm_cell and CM load. Reset shorts only the capacitor and the comparator's offset storage removes only the comparator's offset. A 1 mV offset makes the search end with Gm about 6% low.
     - critical
     - The tuner integrates with +V_in and then with -V_in for each decision and compares the difference with 2 V_ref, so the replica's offset cancels. The residual offset gets its own line in the error budget.
     - Later part: tuner, with the offset term measured over mismatch. Listed in signoff/pending.
   * - S2
     - The code is held after the search. At a held code, 30 mV more on VDDA raises Gm by 6.2% to 13.1% and 10 C more lowers it by 1.6% to 5.1% over the corners and crossings (gm_cell, the unit transconductor, section Held code). The edge then leaves its window between searches.
     - critical
     - The baseband retunes before every receive slot. Between searches VDDA may move by at most 10 mV, which moves Gm by at most 4.4% at the cold slow crossing, and the temperature by at most 5 C, which moves it by at most 2.6% at the fast corner.
     - Held-code run of the cell note for the cell. Later part: rx_filter, with a bench that tunes, applies the change with the code held, and checks the edge. Listed in signoff/pending.
   * - S3
     - The output is the unbuffered ladder node 5, and no load is specified. The review computed about 1 dB of loss at 1.1 MHz for 5 pF per side, which the replica cannot see. We have not simulated it, because lpf5 does not exist yet.
     - major
     - The output load range goes into the specification of lpf5, its nominal value comes off C5, and the tuned bench runs at both ends of the range. An output buffer follows if the range is too wide.
     - Later part: lpf5 and rx_filter. Listed in signoff/pending.

Findings from the first cell
----------------------------

The review of the landed gm_cell added three rows to the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Two cells as a gyrator at 11.5 pF per side peak 14.7 dB in their common-mode response near 145 kHz at tt. Each cell inverts its input common mode, and the bias node, under 14,100 um2 of tail gate, stops following above a few kHz.
     - critical
     - A compact tail and stronger or faster CM control, so that a gyrator pair at the ladder's smallest node capacitance peaks by at most 3 dB.
     - benches/gm_cm_loop.sp and the row gm_cm_peaking at every corner and crossing in the sign-off run. Open, listed in signoff/pending. Later part: lpf5 power-up bench.
   * - R11
     - The cell is 84,829 um2, so twelve cells would take about 1 mm2 against the 0.2 mm2 area row, and its long gates make the spec check slow.
     - major
     - Cell area at most 20,000 um2 through a compact tail.
     - The row gm_area in the sign-off run and the CI wall time. Open, listed in signoff/pending.
   * - R12
     - Over 300 samples at tt on the extracted cell the supply rejection reaches 48.3 dB in the worst sample, so the filter's worst of 30 samples would fall near 37 dB.
     - critical
     - The target of 57 dB in every one of 30 samples at tt, slow and fast stands. More output-inverter area, or less common-mode supply current.
     - The row gm_psrr over 30 samples at tt, slow and fast. Open, listed in signoff/pending. Later part: rx_filter, supply_rejection over mismatch.

Findings from the tool
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With equal terminations and a loss of d on every node, the classic shift of the poles does not apply, because it assumes uniform dissipation. A least-squares fit of the seven ladder values to the lossless shape left 0.74 dB of ripple and the edge 3.5% low at 3% of loss. Predistorting the design ripple alone runs out of room near 2% of loss. At 3% the predistortion that holds the edge and the ripple moves the stopband edge past 2.5 MHz and is predicted to leave 48.1 dB there, under the 50 dB of stopband_attenuation.
     - major
     - ``gmc ladder`` moves the design ripple, the stopband ratio and a frequency scale together (The gmc tool, section Node loss). The predicted stopband stays at 53.2 dB or more up to 2.5% of loss, so the cell characterisation must hold the node loss near 2% or less.
     - tests/gmc.test, cases gmc-3. Later part: lpf5, with the node loss taken from the cell characterisation.

Review of the second pass
-------------------------

Before the layout of the thermometer tail was committed, one reviewer who had only the requirements of the cell and its note (gm_cell, the unit transconductor) reviewed the tail and the common-mode control. The reviewer did not run anything. Each finding below keeps the reviewer's failing case, and the last column names what answers it in this repository. Its rows are numbered P1 to P7, because the plan's own review uses R13 and up for the findings on the third cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Supply rejection misses its row in every corner, in the median as well as the worst sample, and the second pass does nothing for it. The only sizing that reached 57 dB cut Gm at the top code at slow under its row, and extraction costs about 4 dB more.
     - critical
     - None in this pass. The output inverter and the extraction loss are the work of the next pass (R12).
     - The row gm_psrr over 30 samples at tt, slow and fast. Open, listed in signoff/pending.
   * - P2
     - The net output conductance is the small difference of the cross-coupled and diode-connected load, whose ratio (1.42 at the review) is drawn by width alone. It already fails at ss_cold and ff_hot, and the tail nodes that feed the load change with the tail.
     - major
     - None adopted. Three larger loads at the same W/L cut the spread but broke either the room between the corners' means or the DC gain at fast (gm_cell note, section Thermometer tail). The note now says that the load study ran on the schematic, which is why its figures at fast differ from the extracted ones.
     - The rows gm_conductance and gm_gain at every corner and crossing. The crossing rows are open, listed in signoff/pending.
   * - P3
     - A peak read from an AC magnitude cannot tell a growing common-mode loop from its stable mirror, so 0 dB of peaking does not prove the gyrator pair stable.
     - major
     - benches/gm_cm_kick.sp kicks the pair with 20 nA of common-mode current for 200 ns and reports the undershoot and what is left of the kick after 30 us.
     - ``tclsh benches/standalone.tcl gm_cm_kick`` on the schematic at every corner and crossing (gm_cell note, section Common-mode loop).
   * - P4
     - A bias node with a tenth of the gate follows the loop up to higher frequencies, so the self-bias loop could bring its change of Gm into the passband, where change C1 once halved Gm.
     - major
     - None beyond the tail links of change C1.
     - The rows gm_large and gm_code at 1 MHz at every corner. Gm against frequency in the filter is the later part lpf5 (lpf5:low_frequency_gm in signoff/pending).
   * - P5
     - The study reported drops of up to 20% at bank boundaries, which contradicts the claim that a thermometer boundary only adds a lead segment. Idle series stacks could also recreate near-threshold islands that lose the operating point.
     - major
     - The drops belonged to the earlier candidates, whose coarse bits selected one bank. The adopted tail adds up as a thermometer and hangs every segment from the rail, so no idle node floats.
     - The rows gm_monotonic and gm_step at every corner and crossing on the extracted cell.
   * - P6
     - Drawing every tail finger at 0.3 um, where the earlier generator merged fingers, raised Gm at the bottom code by 20% at fast, which would take it over its row.
     - major
     - The tail is sized with single 0.3 um fingers in the schematic, so the layout draws what was simulated.
     - The row gm_bottom at fast on the extracted cell.
   * - P7
     - No candidate met the area row, the compact candidates had more devices than the first cell, and the table of sizes gave about 1,500 um2 of tail gate where the text gave 14,092 um2.
     - major
     - The table of sizes now lists the drawn tail fingers. The area and the run time stay open.
     - The row gm_area, and the spec check's time in the sign-off run. Open, listed in signoff/pending.

Findings on the third cell
--------------------------

The plan's review of the third cell (Design review of the channel filter plan, section Findings on the third cell) added five rows. Each names the run that covers it or the row of signoff/pending that holds it until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - On two cores the cell sign-off alone took about 130 core-minutes, nearly all of it in a code search of nine AC analyses that every mismatch sample repeated, so CI would overrun 60 minutes before the filter benches.
     - critical
     - The whole CI run ends within 60 minutes on two cores, and the cell benches take at most 40 core-minutes, with no row, corner, crossing, sample or limit dropped. One search of the code from the near-constant ratio of Gm, shared by every bench (benches/code_search.inc), the conductance and supply-rejection rows in shared runs, the gain and large-signal rows in the runs of gm_code, no repeated analysis at one code, an open gyrator loop during the search of gm_cm_loop, and breakpoints in place of a 10 ns step limit in the power-up bench.
     - The cell benches of the lean gm_cell and tune_dac with no row, corner, crossing, sample or limit dropped, simulated on extracted netlists whose fingers are merged into the schematic's devices (layout/merge_fingers.py, tests/merge_fingers.test), and the whole CI run within 60 minutes on two cores. The current figures and the run that made them are in the README, section CI time, where the cell benches take 9.7 core-minutes against their 15. tests/benches.test, cases benches-3, for the search.
   * - R14
     - Without mismatch the extracted cell rejects the supply by 65.8 to 68.3 dB where the schematic gives over 130 dB. Shared by 11 cells, this term costs the filter up to 22.4 dB.
     - critical
     - Halves routed as mirror images, a cell row of at least 80 dB without mismatch at every corner and crossing, and alternating cell polarity at every node in ``gmc netlist``.
     - The layout of gm_cell draws the halves as mirror images (gm_cell note, section Layout). The rows gm_psrr_balance, gm_psrr_balance_ss_cold and gm_psrr_balance_ff_hot on the extracted cell at every corner and both crossings, 91.4 dB to 94.0 dB in the sign-off run of this commit, and the table of twin-net coupling in the gm_cell note, section Supply rejection, from layout/twin_coupling.py. ``gmc netlist design/lpf5.tcl`` swaps both pairs of every second cell on a node (lpf5 note, Design), checked by tests/supply.test, cases supply-1. With the extracted cells in place and no mismatch the filter rejects the supply by 36.5 dB to 38.1 dB plain and 50.4 dB to 52.0 dB alternated at tt, slow and fast (lpf5 note, Supply rejection). One extracted cell alone limits the filter to 48.3 dB to 63.4 dB, through an unequal supply current into its input pins that the bench of gm_psrr_balance absorbs in its ideal input sources, so the cell's row does not yet hold the term that the ladder sees, which stays open there and in signoff/pending as gm_cell:input_balance. The row best_supply_rejection runs over 30 mismatch samples at tt, slow and fast in the sign-off, on the schematic cells until lpf5 is laid out.
   * - R15
     - Gate capacitance is 6.2 pF of a 10.7 pF node, its share differs from node to node and from the replica, and it moves against the MIM at slow and fast. A one-unit replica moves the tuned edge by 2.6% at fast.
     - major
     - The replica node carries dummy inputs and MIM in the filter's weighted gate share, k is set by the integration window, and the replica input is at most 10 mV.
     - Later part: tuner and rx_filter, with passband_edge over mismatch at slow and fast and the code against a control-script search. Listed in signoff/pending as tuner:cell and rx_filter:spec:passband_edge.
   * - R16
     - Halving both MIM capacitors of the L4 internal node leaves 54.6 dB of stopband, because gate capacitance holds 58% of that node, so that fault would escape the stopband row.
     - major
     - The fault halves the L2 pair and must fail stopband_attenuation. The L4 pair and one-sided halving are measured and listed where no row catches them.
     - Later part: lpf5 and the tuned bench. Listed in signoff/pending as fault:gyrator_capacitor_halved.
   * - R17
     - A fault with one half mis-sized, judged on gm_psrr, proves nothing while the unpatched cell already misses that row at slow, and the alternating polarity cancels a systematic half error in the filter.
     - major
     - The fault is judged on the cell row gm_psrr and is added once that row holds at tt, slow and fast.
     - The fault half_mis_sized in signoff/rx_filter.toml (tests/faults/half_mis_sized.patch), judged on gm_psrr, which the extracted lean cell meets at tt, slow and fast with at least 71.2 dB over 90 samples. The patch narrows M4a in the schematic, the fault's build draws and extracts the cell again, and the sign-off run of this commit catches it on the extracted cell, with 52.7 dB to 55.4 dB over the 90 samples.

Findings from the first transistor-level ladder
-----------------------------------------------

The plan's review of the first ladder with real cells (Design review of the channel filter plan, section Findings from the first transistor-level ladder) added one row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - With schematic cells the ripple rose from the ideal 0.50 dB to 0.93 dB at code 64 and 0.988 dB at code 67, against the 1 dB row, and no cell row bounded the self-bias doublet or the lag of Gm.
     - critical
     - Gm over frequency at every corner in the cell note, the doublet bounded by a cell row, `gmc` characterising the cell over frequency at every corner and keeping the better of lead resistors and fitted element values, and the ripple at the best code at most 0.7 dB at every corner.
     - The gm_cell note, section Gm over frequency, from ``doc/gm_cell_frequency.py``. The rows gm_low_frequency_step, gm_low_frequency_step_ss_cold and gm_low_frequency_step_ff_hot on the extracted cell, and best_ripple_margin on the lpf5 schematic at every corner, in the sign-off run of this commit. ``bin/gmc compensation design/lpf5.tcl`` and tests/compensation.test for the choice, the lead and the measured filter. The lpf5 note, section Excess phase, for the runs with and without compensation.

Findings on lean tuning
-----------------------

The plan's review of the lean tail (Design review of the channel filter plan, section Findings on lean tuning) added five rows. Each names the row or run that covers it in the sign-off of this commit, on the extracted lean cell and tune_dac, or the row of signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - A tuning device on each rail in one branch fixes one current twice, and their mismatch moves the output common mode until one of them leaves saturation. Two saturated mirrors do not fit the headroom of ss at -40 C.
     - critical
     - The current is set from VSSA only, by M8 on vtune_n. A saturated M8 keeps at least 80 mV and its model saturation voltage at the top code, and vcm comes from an inverter on the tail nodes of a cell at the same code.
     - cells/gm_cell.spice holds no tuning device on VDDA. The rows gm_headroom and gm_regions at every corner and crossing (M8 at least 101 mV over its limit, every device at least 3.0 mV inside its region), gm_output_cm over 30 samples at tt, slow and fast (at most 6.2 mV), and the power-up rows over 30 samples at tt, slow and fast.
   * - R20
     - gm_tracking needs a large M8, so the line carries tens of pF, and a small diode copy settles it slowly. The replica's self-bias loop settles in 0.8 us to 5 us after a current step.
     - critical
     - The diode copy is scaled up, each window starts with a settling phase taken from the settling bench, and the replica's Gm is within 0.1% of its settled value at the start of integration.
     - The diode copies are four times M8 in the ratio of current. tune_dac_settling and tune_dac_settling_slow with the line load of twelve cells, after the coarse carry both ways and one step, at fast bottom code and slow top code, within 0.065% after a settling phase of 7 us (gm_cell note, section Normal operation). Later part: tuner, with the tuned search with doubled windows ending on the same code.
   * - R21
     - The comparator's preamplifier delay over-tunes by 0.9%, which pushes the edge past its row with the plan's 0.3% of spare window.
     - critical
     - Integration ends on a hold switch clocked with the reset release, and the quantisation term falls to 0.75% with a largest step of 1.5%, six fine bits unless the ranges are made narrower.
     - tune_dac_step over 30 samples at tt, at most 1.36% with six fine bits (five would step by 1.56% at the bottom of a range, gm_cell note, section Tuning DAC), and tests/dac.test for the steps against the fingers. Later part: tuner, with the comparator trip-ratio sweep. Listed in signoff/pending as tuner:cell.
   * - R22
     - The tuned bench draws tune_dac twice, once for the tuner and once for the filter, so a DAC error reaches the edge in full, which no silicon sees.
     - major
     - Each sample gives tune_dac the same draw in both decks, checked by vtune_n at the found code within 0.1%.
     - Later part: rx_filter and its tuned bench. Listed in signoff/pending as macro:rx_filter and rx_filter:spec:passband_edge.
   * - R23
     - The runs of the tuned bench and the faults with the cell benches overrun the plan's CI time, and twelve cells at 20,000 um2 pass the stretch area.
     - major
     - Each fault reruns only the benches and corners of the rows it must fail, the spur bench gets 5 minutes, and the cell's goal is 10,000 um2.
     - The fault half_mis_sized runs gm_small_signal alone. The cell benches' time and the CI time in the README, section CI time, with the cell benches at 9.7 core-minutes against their 15. The row gm_area holds the drawn cell at 14,278 um2, over the goal of 10,000 um2 (gm_cell note, section Layout), and stretch:area stays open with the rx_filter layout.

