The gmc tool
============

Design
------

``bin/gmc`` is a tclsh 8.6 script over the package in lib/gmc. It reads a filter specification from design/, synthesises the elliptic prototype and its doubly terminated ladder, and maps the ladder onto the fully differential Gm-C form of the plan (Receive channel filter: architecture, sections Filter prototype, Gm-C realisation and Node loss). Each step writes a small text table and an ideal SPICE deck for its reference run. The ideal elements (inductors, resistors and VCCS transconductors) live only in these decks.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Does
   * - ``bin/gmc ladder SPEC ?-out FOLDER?``
     - prints and writes ladder.txt (prototype and element values) and ladder.sp (ideal ladder deck)
   * - ``bin/gmc gyrator SPEC ?-out FOLDER?``
     - prints and writes gyrator.txt (capacitor table, transconductors, replica ratio) and gyrator.sp (ideal Gm-C deck with the node loss)
   * - ``bin/gmc simulate DECK -out FOLDER``
     - runs ngspice in batch on a copy of the deck in a folder of its own, with the kit's .spiceinit beside it, PDK=ihp-sg13g2 and one thread

The output folder defaults to build/gmc/NAME, after the specification's file name. The tool computes every table and deck before it writes anything, so an error leaves no file behind.

Specification
-------------

design/lpf5.tcl holds one key and one value per line. The tool refuses an unknown or repeated key, a missing key, a value that is not a plain decimal number, and a value outside its range, each with a message naming the key. The stopband is given either as stopband_ratio or as stopband_db, never both.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Key
     - lpf5
     - Range and meaning
   * - order
     - 5
     - odd, from 3 to 11
   * - ripple_db
     - 0.5
     - design ripple, 0.01 to 1 dB
   * - stopband_ratio
     - 1.6
     - stopband edge over ripple edge, 1.05 to 3, giving at most 100 dB of stopband attenuation at the order and ripple
   * - stopband_db
     - not given
     - stopband attenuation in place of stopband_ratio, at most 100 dB, giving a stopband ratio from 1.05 to 3
   * - ripple_edge_hz
     - 1.382 MHz
     - places the 1 dB point at 1.400 MHz
   * - ripple_from_hz, ripple_to_hz, edge_below_hz, stopband_from_hz, stopband_to_hz
     - 10 kHz, 1.3 MHz, 2 MHz, 2.5 MHz, 20 MHz
     - the bands of the specification's passband_ripple, passband_edge and stopband_attenuation rows
   * - kit
     - ihp-sg13g2
     - the only kit the tool knows
   * - gm_s
     - 50 uS
     - unit transconductance
   * - node_loss
     - 0
     - conductance on every node over Gm, 0 to 0.05, until the cell characterisation gives it
   * - input_capacitance_f, output_capacitance_f
     - 0
     - pin capacitance of one cell per side, until the cell characterisation gives it
   * - load_capacitance_f
     - 1 pF
     - load of the filter's benches on each output, which comes off the last pair
   * - excess_delay_s
     - 0
     - the cell's lag at the ripple edge taken as a delay, 0 to 100 ns, until the cell characterisation gives it
   * - compensation
     - lead
     - lead, fitted or none, how the filter netlist compensates the delay
   * - code_step
     - 0.025
     - nominal fine step of Gm, for the SAR's half-step offset
   * - clock_hz, integration_cycles, replica_units
     - 24 MHz, 12, 2
     - integration window and replica capacitor, which must give k between 1.5 and 3

Ladder
------

``gmc ladder`` computes the elliptic prototype with its ripple edge at 1 rad/s from the degree equation, with Jacobi functions by descending Landen transformations. The transmission zeros are 1/(k cd(u K, k)) and the reflection zeros cd(u K, k), at u = 1/5 and 3/5 for the fifth order. The poles are j cd((u - j v0) K, k) and the real pole j sn(j v0 K, k), where v0 comes from the inverse sn of j/epsilon at the discrimination, all by Landen steps on complex arguments in double precision.

The ladder comes from the input admittance (E + F)/(E - F) by zero shifting. A shunt capacitor leaves a zero of admittance at the next transmission zero, the series tank takes the residue of the impedance pole there, and the last step leaves the last shunt capacitor and a unit load. Each step divides out s^2 + w^2 and must leave no remainder. In double precision that check failed at every ninth and eleventh order tried. The tool therefore builds P, F and E and runs the zero shifting in fixed point, as whole numbers in units of 2^-320 that Tcl keeps exactly. The poles from the Jacobi functions are refined there as roots of E(s)E(-s) = P(s)^2 - F(s)^2 by Weierstrass steps, so that the three polynomials agree far past double precision, and each remainder must lie under 1e-40 of its dividend. Only the element values return to double precision.

Each order of the transmission zeros along the ladder gives other element values. The highest zero next to the source comes first, with the rest in descending order, and the tool takes that order whenever all its elements are positive, as for lpf5. Otherwise it tries every other order, up to 120 at the eleventh order, and takes the one with all elements positive and the least ratio of the largest element to the smallest. ladder.txt lists the tanks' resonances from source to load as tank_zeros_hz. Where no order gives positive elements, the tool refuses the specification with a message that says so.

``bin/gmc ladder design/lpf5.tcl`` prints the element values below, with R = 1/Gm = 20 kohm and one normalised unit of capacitance Gm / (2 pi f) = 5.758 pF. The design stopband attenuation is 54.312 dB and the transmission zeros lie at 2.300 MHz and 3.484 MHz.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Element
     - Normalised
     - Value
   * - C1
     - 1.588890
     - 9.14905 pF
   * - L2
     - 1.118268
     - 2.57566 mH
   * - C2
     - 0.140719
     - 0.81028 pF
   * - C3
     - 2.167794
     - 12.4825 pF
   * - L4
     - 0.930343
     - 2.14282 mH
   * - C4
     - 0.388086
     - 2.23465 pF
   * - C5
     - 1.390032
     - 8.00400 pF

Range of the synthesis
----------------------

The tool synthesises odd orders from 3 to 11, ripple from 0.01 to 1 dB and a stopband edge from 1.05 to 3 times the ripple edge, up to 100 dB of stopband attenuation, in the minimum-inductor form with equal terminations. A specification outside that range is refused when it is read, with a message naming the key. An even order keeps its message that the order must be odd, and a stopband given one way must give a value of the other inside its range.

doc/ladder_range.tcl scans 1,700 specifications over the range, 13 ripples and 41 stopband ratios spaced evenly in log at each order. In our run of it, 1,682 were realised and 18 refused, all of them at the fifth order below 0.07 dB of ripple and one at the seventh order. In the refused ones a shunt capacitor at one end of the ladder, C1 or the last, is negative in every order of the zeros. The script finds the least realised stopband ratio of each such order and ripple by bisection.

.. list-table:: Specifications without a minimum-inductor ladder, from doc/ladder_range.tcl
   :header-rows: 1
   :widths: 20 30 50

   * - Order
     - Ripple
     - Realised from a stopband ratio of
   * - 5
     - 0.0100 dB
     - 1.1802
   * - 5
     - 0.0215 dB
     - 1.1241
   * - 5
     - 0.0464 dB
     - 1.0783
   * - 5
     - 0.0681 dB
     - 1.0594
   * - 7
     - 0.0100 dB
     - 1.0631

In the scan every point from 0.1 dB of ripple up was realised, at every order and stopband ratio. Its slowest synthesis took 165 ms on one core, at the eleventh order where all 120 orders of the zeros are tried.

tests/ladder.test runs the 47 specifications of tests/cases/ladder_grid.txt through ``bin/gmc ladder`` as a user would, with 8 to 10 points at each order and both forms of the stopband. tests/reference/ladder_grid.py takes the stopband attenuation of each ratio from the degree equation through the nome with scipy.special, and the zeros and the response from scipy.signal.ellip alone. The ideal ladder of each point runs in ngspice and must match scipy within 1e-3 dB at 201 points up to the ripple edge. Each zero is found within 0.01% as the least magnitude of a sweep of 401 points across 0.1% around it, and the largest stopband maximum past the first zero must lie within 0.05 dB of scipy's floor.

In the two-core CI run of commit 0ecd2e5, 44 of the 47 points were realised and every one of them matched scipy within these limits. The three refused points, n5_0.01dB_x1.05, n5_0.02dB_x1.07 and n7_0.01dB_x1.05, lie in the region of the table above and stay in tests/misses as listed misses. The slowest point was n11_0.01dB_x1.05, whose ``bin/gmc ladder`` took 1.20 s there (build/tests/ladder/times.txt). Timed alone on one core, each of its two syntheses, the lossless design and the design for the node loss, took 0.19 s, and most of the rest went into the figures that the tool computes from the ladder's response. Specifications just past each end of the range (order 13, 0.005 dB, a ratio of 1.04 and 101 dB), and others whose derived ratio or attenuation falls outside it, must be refused with their messages.

Gm-C form
---------

``gmc gyrator`` maps the ladder onto 11 inverting transconductors of one Gm. The input cell drives n1, one cell wired from n1 to itself is the source resistor, one from n5 to itself is the load, and each floating inductor takes four cells around its internal node (l2 or l4). A cell of sign + has its inputs crossed. Each shunt element becomes a grounded pair of twice its differential capacitance, one per side to VSSA, and each bridging capacitor a floating pair of twice its value, one per side. The pin capacitance of the cells on a node, counted from the cells' inputs and outputs there, comes off its grounded pair.

``bin/gmc gyrator design/lpf5.tcl`` prints the tables below. The pin capacitances are still 0, so the MIM column equals the pair.

.. list-table:: Grounded pairs, per side to VSSA
   :header-rows: 1
   :widths: 15 20 15 15 35

   * - Node
     - Normalised
     - Cell inputs
     - Cell outputs
     - Capacitance per side
   * - n1
     - 1.588890
     - 2
     - 3
     - 18.2981 pF
   * - l2
     - 1.118268
     - 2
     - 2
     - 12.8783 pF
   * - n3
     - 2.167794
     - 2
     - 2
     - 24.9649 pF
   * - l4
     - 0.930343
     - 2
     - 2
     - 10.7141 pF
   * - n5
     - 1.390032
     - 2
     - 2
     - 16.0080 pF

.. list-table:: Floating pairs, per side
   :header-rows: 1
   :widths: 20 20 20 40

   * - Element
     - From
     - To
     - Capacitance per side
   * - C2
     - n1
     - n3
     - 1.62056 pF
   * - C4
     - n3
     - n5
     - 4.46931 pF

The filter takes 178 pF of MIM in pairs, and the replica another 23 pF.

The replica integrates V_in on two unit capacitors for 12 cycles of the 24 MHz clock, 0.5 us, so k = 2 pi f T / 2 = 2.171. The SAR truncates, so the tool raises k by half a code step to 2.198 (design review, R7). The replica node leaks d Gm, so the comparator threshold is set to what the leaking integrator reaches when the lossless one reaches 2.198, (1 - exp(-d k)) / d. With d = 0 the threshold is 2.198.

Node loss
---------

Each node of the Gm-C form carries a conductance d Gm from the cells' outputs and CM loads. At a shunt node that is a shunt conductance d, and in a floating inductor it is a series resistance d. The loss on each element is d over its value, so it is not the uniform dissipation that the classic shift of the poles corrects. With equal terminations the lossless ladder also sits on a fold, where Newton's method on the poles alone has no usable step. A least-squares fit of all seven values to the lossless shape left 0.74 dB of ripple and the edge 3.5% low at d = 3%, in a run outside the repository.

So the tool predistorts the prototype itself. It moves the design ripple, the stopband ratio and a frequency scale by least-norm Gauss-Newton steps until the lossy ladder has the lossless 1 dB edge and the lossless ripple over the bands of the specification, stepping d up in 0.25% steps from 0. Lowering the ripple alone runs out of room near 2% of loss, so the stopband ratio shares the change and the stopband attenuation pays for it.

.. list-table:: Predistorted prototype, from ``bin/gmc ladder`` with node_loss changed
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Node loss
     - Design ripple
     - Stopband ratio
     - Frequency scale
     - Stopband from 2.5 MHz, predicted
   * - 0
     - 0.500 dB
     - 1.600
     - 1.000
     - 54.3 dB
   * - 1%
     - 0.364 dB
     - 1.628
     - 1.008
     - 53.6 dB
   * - 2%
     - 0.229 dB
     - 1.716
     - 1.013
     - 54.2 dB
   * - 3%
     - 0.047 dB
     - 1.881
     - 0.978
     - 48.1 dB

Up to 2.5% of node loss the predistorted filter keeps 53.2 dB or more from 2.5 MHz. At 3% it keeps the edge and the ripple but is predicted to fall under the 50 dB of the stopband_attenuation row, because the stopband edge moves past 2.5 MHz. The cell characterisation must therefore hold the node loss near 2% or less.

Reference runs
--------------

tests/reference/ellip_reference.py reads design/lpf5.tcl with its own parser and takes the prototype from scipy alone. It finds the stopband attenuation as the largest one for which scipy.signal.ellipord still asks for the fifth order at the ratio 1.6, then takes zeros, poles and gain from scipy.signal.ellip and the response at ngspice's 331 points from 10 kHz to 20 MHz. The committed tests/cases/ellip_lpf5.txt is its output, written by the command in its first lines with scipy 1.17.1, and ``make test`` checks that the script still writes it unchanged. The script runs in build/venv, which ``make venv`` fills from tests/reference/requirements.txt.

tests/gmc.test runs both decks through ``bin/gmc simulate`` and compares them with scipy. The figures below come from ``make test`` on this commit, from the runs it leaves in build/tests/gmc. The edge, ripple and stopband are read from ngspice's sweep of 100 points a decade with the measurement procedures of lib/gmc/measure.tcl, and the notches from a second sweep of 20,000 points a decade.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - Ideal ladder against scipy, 10 kHz to 1.382 MHz
     - within 0.01 dB, after the 6.02 dB of the equal terminations
   * - Ideal Gm-C form against scipy, 10 kHz to 1.382 MHz
     - within 0.01 dB
   * - Ladder zeros from ngspice's pole-zero analysis
     - 2.299971 MHz and 3.483843 MHz against scipy's 2.299971 MHz and 3.483843 MHz
   * - Notches of the ladder and of the Gm-C form
     - 2.299935 MHz and 3.483885 MHz, within 0.002% of scipy

ngspice's pole-zero analysis finds no zero in the Gm-C deck, whose common mode only has the 1 Tohm of rshunt to ground, so that deck is checked by its notches alone.

.. list-table:: Lossy Gm-C decks in ngspice, 100 points a decade
   :header-rows: 1
   :widths: 34 22 22 22

   * - Deck
     - 1 dB edge
     - Ripple, 10 kHz to 1.3 MHz
     - Stopband from 2.5 MHz
   * - Lossless
     - 1.3977 MHz
     - 0.500 dB
     - 54.3 dB
   * - Predistorted, d = 1%
     - 1.3976 MHz
     - 0.498 dB
     - 53.6 dB
   * - Predistorted, d = 3%
     - 1.3986 MHz
     - 0.480 dB
     - 49.4 dB
   * - Lossless values with d = 1%
     - 1.3774 MHz
     - 0.643 dB
     - 54.1 dB
   * - Lossless values with d = 3%
     - 1.2354 MHz
     - 1.060 dB
     - 53.7 dB

The predistorted decks land within 0.1% of the lossless edge and 0.02 dB of its ripple, against the 0.5% and 0.05 dB of the test. The lossless values with the same loss miss the edge by 1.5% and 11.6%, which the test also checks, so the comparison can tell the two apart. The coarse sweep reads the stopband of the 3% deck 1.3 dB above the tool's finer prediction.

Device tables
-------------

``bin/gmc gmid CORNER`` sweeps sg13_lv_nmos and sg13_lv_pmos at a corner of the locked limits. Each device is one finger 5 um wide, near the widest finger of 5.5 um that the cell draws, at the lengths 0.13, 0.25, 0.5, 1, 2, 4, 8 and 16 um and at any lengths given with ``-lengths``. VGS runs from 0 to the corner's supply in 10 mV steps and VDS takes 20 mV, for the tails, and every 50 mV up to the supply. Each of the sweeps runs in a folder of its own under build/gmid/runs with the kit's start-up file, PDK=ihp-sg13g2 and one thread, as many at once as the process may use cores, and the tool prints a line as each one ends.

The tables build/gmid/CORNER/nmos.txt and pmos.txt hold, for each point, ID/W in A/um, gm/ID, gm/gds and fT from gm and the gate capacitance. PMOS figures are magnitudes. The tool refuses a corner that the lock does not name and any kit but the lock's, so the made-up kit nokit is refused. A failed run, a sweep with a point missing, a point that is not a positive number and a table with a missing, repeated or garbled row are errors, and no table is written from them.

tests/gmid.test compares three points of the tt tables with direct operating points of the same device. Two lie on the grid and one lies between grid points, and ID and gm agree within 1% at all three.

Cell netlists
-------------

``bin/gmc netlist design/gm_cell.tcl`` writes cells/gm_cell.spice, cells/gm_cell_single.spice and cells/tune_dac.spice, with a first line naming the generator, from the cell specification and the gm/ID tables of slow and fast in build/gmid. The specification holds the targets and limits, the gate areas and candidate lengths of the inverters, the ratios of the CM load, the links and tails, the bias capacitor, the matching and tracking figures of M8, the coarse ratio of the DAC and the sizes of its reference and logic. The tool chooses the rest in this order, and build/gmc/gm_cell/sizing.txt keeps each choice with the figure that set it.

#. **Inverters.** For every pair of candidate lengths, with widths that keep each device's gate area, the tool finds the half current that gives the target Gm and the top Gm at slow. Of the pairs that leave at least the headroom reserve at slow and the top code, it keeps the one with the least gm/ID at the target, for the large-signal row. The gate areas themselves hold the supply-rejection row.
#. **M8.** Its gate area is (n A_VT gm/ID / tracking)^2, with gm/ID at the weak inversion of fast, the matching coefficient of the specification and n sigmas over the 2% of gm_tracking. Of the candidate lengths it keeps the longest whose saturation voltage, taken as 2 ID/gm, stays under the limit at slow and the top code.
#. **DAC.** The fine field is the narrowest whose step at the bottom of a range, (ratio - 1) / 2^bits of the current, keeps the DAC's step limit, which gives six bits at a coarse ratio of 1.5. The fine base is 2^bits / (ratio - 1) units with a margin, so that every coarse carry rises, and the four diode copies of M8 step by the coarse ratio in whole fingers, 108, 72, 48 and 32, at four times M8 in the ratio of current.
#. **Reference.** The beta multiplier's current comes from the tables, RN1's gate voltage less RN2's across the resistor. The tool sets the resistor's length so that the DAC's range sits in the middle, in ratio, of the range the cell needs from the bottom Gm at fast to the top Gm at slow, and then lengthens it by the trim of the specification (next paragraph).

The estimate takes the half's current from the DAC through the selected diode copy, reads M8 at the foot voltage that the half's headroom leaves, and divides the current between the input and output inverters and the CM load in the ratio of their widths. Gm is half the sum of the output inverter's gm. A missed limit stops the tool with a line for each, and nothing is written.

- Gm at the top code must reach 1.15 times the target at every corner, so the least of them is judged.
- Gm at the bottom code must stay under 0.87 times the target at every corner, so the greatest of them is judged.
- The step at the codes around the one nearest target must stay at or under the DAC's 1.5% at every corner.
- gm_cell may have at most 40 devices and tune_dac at most 60.
- Every finger must lie between 0.15 um and 5.5 um.
- The choices above report a headroom, a saturation voltage or a range that misses, and a fine field whose width differs from the code pins of the benches and the filter.

.. list-table:: Table estimates against the schematic, from the sizing report and the sign-off runs named in the gm_cell note, section Sizing
   :header-rows: 1

   * - Figure
     - Estimate (uS)
     - Schematic (uS)
   * - Gm at the top code, slow
     - 65.57
     - 72.96
   * - Gm at the bottom code, fast
     - 27.94
     - 37.33

Without the trim the estimate put the bottom Gm at fast at 32.6 uS where the schematic gave 42.5 uS, 2% under its limit. It reads M8 at a foot voltage of the half's headroom less 50 mV, where the schematic's foot at fast sits near 0.6 V, and M8's current rises with its drain voltage. The trim of 1.2 lengthens the resistor so that both ends of the simulated range keep a margin. tests/netlist.test holds the estimate within 30% of these two figures, which a factor of 2 would break.

The same command writes the cell benches in benches/ from the templates in design/benches. A template is a plain deck with placeholders between at signs for what the cell specification sets.

.. list-table:: Bench placeholders
   :header-rows: 1

   * - Placeholder
     - Filled with
   * - ``@TARGET_US@``
     - the Gm target in uS
   * - ``@TOP_RATIO@``, ``@BOTTOM_RATIO@``
     - the code range as ratios of the target
   * - ``@CODE_PINS@``
     - the code pins of tune_dac, MSB first
   * - ``@CODE_SOURCES@``
     - one behavioural source per code pin, at the supply where its bit of v(code) is set
   * - ``@RAMPED_CODE_SOURCES@``
     - the same sources at v(vdda), for the power-up ramp

The command also writes benches/line_load.inc, the gates of M8 in eleven more cells, which every bench hangs on vtune_n so that the line carries the load of the twelve cells that share it. Each written bench begins with a line naming the specification and its template. An unknown placeholder, one left without its closing sign and a missing template stop the tool, and nothing is written. tests/netlist.test checks that the committed benches equal what the tool writes and that a changed Gm target changes the target line of every bench and nothing else.

The charts of the tables that the estimate reads are doc/gmid_slow.png and doc/gmid_fast.png. They were made with these commands, and their PNG description names the script.

::

    bin/gmc gmid slow -lengths "1.41 2.83 5.66 6.96 9.84 11.3 12.5"
    bin/gmc gmid fast -lengths "1.41 2.83 5.66 6.96 9.84 11.3 12.5"
    build/venv/bin/python doc/gmid_charts.py build/gmid doc

Filter netlist
--------------

``bin/gmc characterise tt`` runs gm_cell at the code nearest its target at a corner of the lock and writes build/gmc/gm_cell/tt.txt. The code search of the cell benches reads Gm and the output conductance from one S-parameter analysis, with the outputs shorted. A second one at 1 MHz reads the output capacitance from the imaginary part of the short's admittance, a third from 1 kHz to 20 MHz reads Gm and its lag over frequency, and an AC point reads the input capacitance from the current into inp. A second cell in the same deck has each pin behind a source of its own and its outputs held by 1 F. Four AC analyses from 5 kHz to 20 MHz drive one pin each, and the tool keeps the differential two-port of the cell, input pair and output pair, at 200 points a decade. The same command runs at every corner of the lock, one run each in the tool's folder.

``bin/gmc netlist design/lpf5.tcl`` reads that file and writes cells/lpf5.spice, with a first line naming the generator. The tool takes three terms of the filter specification from the cell and runs the synthesis with them.

- The node loss is twice the differential output conductance over Gm, since each node holds two cell outputs.
- The input and output capacitance per pin come off the grounded pair of each node, rounded to 1 fF.
- The load of 1 pF per side on the output, load_capacitance_f in the specification, comes off the pair of node n5.

- The lag of Gm at the ripple edge, taken as a delay, is the excess delay of the specification.

The loss is rounded to 0.01% of Gm and the delay to 0.01 ns, so that a rerun gives the same netlist. A missing characterisation, or one with a figure missing, repeated, not a number or not positive, a line of Gm or of the cell admittance that does not parse, and frequencies that do not rise, stop the tool.

.. list-table:: gm_cell at tt, from ``bin/gmc characterise tt`` at the commit that added this section
   :header-rows: 1

   * - Figure
     - Value
   * - Code
     - 64
   * - Gm
     - 49.50 uS
   * - Output conductance, differential
     - 0.294 uS
   * - Output capacitance per pin
     - 0.241 pF
   * - Input capacitance per pin
     - 2.754 pF
   * - Node loss
     - 1.19%

gm_cell is non-inverting. The current into outp rises with inp against inn, because the output inverter of each half takes the other input. The model cell of the Gm-C form inverts, so the tool crosses the inputs of the cells of sign - and wires the cells of sign + straight. The best bench confirms the sense, since its response at tt is the elliptic low-pass with a passband gain of -6 dB. Of the cells that drive one node, every second one in ladder order has both its input pair and its output pair swapped. It carries the same signal, but its halves' shared supply term enters the node with the opposite sign, so two cells on one node cancel it (lpf5 at its best code, section Supply rejection).

Each grounded and floating pair is drawn as square cap_cmim devices of at most 8 pF, with the side from the kit's 1.5 fF/um2 and 40 aF/um of edge on a 10 nm grid. A device under 7 um is refused. The cells' pins take 6.0 pF to 7.0 pF of each node, about 40% of it, so the filter holds 105 pF of MIM in 20 devices. The common-mode reference vcm is a diode-connected inverter with the sizes of the cell's CM load.

Excess phase
------------

The cell's Gm lags by 1.6 to 2.3 degrees at the passband edge and is 4% to 16% higher below 30 kHz than at 1 MHz (gm_cell note, section Gm over frequency). The plan compensates the lag either by a lead resistor in series with each MIM or by element values fitted against the measured cell, and keeps the better (Receive channel filter: architecture, section Node loss and excess phase). The tool can write both, and ``bin/gmc compensation design/lpf5.tcl`` compares them.

- **Lead resistors.** A lag of w tau turns each capacitor C of a node into jwC (1 + jw tau), a negative conductance of w^2 tau C. An rppd of R in series with the capacitor adds w^2 R C^2. Each floating MIM device gets R C = tau, and each grounded one also carries the pin capacitance beside it, R = tau C_total count / C_MIM^2. The rppd is 1 um wide, with its length from the kit's 260 ohm a square and 35 ohm um of end resistance at each end.
- **Fitted elements.** The prototype is predistorted for a larger node loss than the cells' output conductance gives, from the characterised loss up in steps of 0.25% to 4% more. Each design is judged with the measured cells of every corner, and the tool keeps the one with the least ripple at its worst corner whose stopband holds fit_stopband_db at every corner. Three halvings of the step beyond it then place the loss.

The judging needs the filter's response with real cells, and a run of best takes minutes. So the tool builds the differential filter from the cell's measured two-port at every point of the characterisation, stamps the MIMs, any lead resistors and the output load, and solves the five nodes in Tcl. A response takes 0.3 s. Before it reads the figures, it scales the frequencies so that the edge lies at that of the lossless design, as the search of the best bench does by the code.

The filter built this way matches ngspice. At code 64 and tt, the transistor-level lpf5 with the netlist of the previous commit and the model from the characterisation at tt differ by a constant 0.11 dB, and by under 0.02 dB in the shape of the response from 10 kHz to 20 MHz, in a run outside the repository. tests/compensation.test builds the model from an ideal cell and compares it with the ideal deck in ngspice within 0.01 dB.

``bin/gmc compensation design/lpf5.tcl`` prints and writes build/gmc/lpf5/compensation.txt. With the characterisations of this commit it gives the figures below, each the worst of the five corners.

.. list-table:: The filter built from the measured cells, at the worst corner
   :header-rows: 1

   * - Remedy
     - Ripple
     - Stopband
   * - None, predistorted for 1.19% of loss
     - 1.028 dB
     - 53.02 dB
   * - Lead resistors for 3.66 ns
     - 0.852 dB
     - 21.98 dB
   * - Elements predistorted for 2.971% of loss
     - 0.701 dB
     - 51.34 dB

The lead resistors undo the stopband. Their resistance is about a third of the MIM's impedance at 10 MHz, so the grounded pairs stop holding the nodes above the passband, and the filter needs a much higher code for its edge. The lag is also not the kind that a lead cancels. It is the gate-drain capacitance of the output inverter, a capacitor from a cell's input pin to its output pin, which carries current both ways. The ideal deck of the tests models a lag that loads neither node, and there the lead restores the response within 0.02 dB. With the measured cells the same lead over-corrects. At 1.26 MHz and tt the passband falls by 1.85 dB in a transistor-level AC analysis at code 63 outside the repository, and by 1.65 dB in the model at code 64. So the filter keeps the fitted elements, and design/lpf5.tcl names them. gmc netlist refuses a specification that names the worse remedy, and lead resistors that move the ideal deck with the characterised lag further from the deck without it.

We read the extra loss of the fit as the real part of the cells' input admittance, which the output conductance does not include. Below about 100 kHz the self-bias node follows the input, and the input inverter's gate-drain capacitance appears multiplied, with a real part (lpf5 note, section Input capacitance). We have not split the fitted loss between this and the other terms of the two-port.

Run time
--------

The whole chain for design/lpf5.tcl (``gmc ladder``, ``gmc gyrator`` and both reference runs through ``gmc simulate``) took 1.5 s of wall time on this machine. With node_loss at 3%, ``gmc gyrator`` alone took 8.2 s, most of it in the predistortion's continuation. tests/gmc.test takes about 15 s.

``gmc characterise`` takes about 15 s a corner with the second cell and its four sweeps. ``gmc netlist design/lpf5.tcl`` took 46 s and ``gmc compensation design/lpf5.tcl`` 49 s on one core of this machine, nearly all of it in the fit, which solves the measured filter at 721 points for each of the 13 designs at each of the five corners.

Tests
-----

tests/compensation.test holds the cases of the excess phase. With a lag of 3 ns in every cell of the ideal deck, a capacitive feed-forward that loads neither node, the lead resistors bring the response back within 0.05 dB up to the edge, where the lag alone moves it by 2.7 dB, and the feed-forward itself lags by atan(w tau) in a second simulation. The resistances are checked by hand and the written rppd lengths against an operating point of the kit's rppd within 1%. A characterisation whose Gm leads, one with a garbled, falling or non-positive point of Gm or of the cell admittance, one without either and an edge outside the characterised band are refused. The measured filter built from an ideal cell matches the ideal deck in ngspice within 0.01 dB, the two-port of a four-pin admittance is checked by hand, the judged figures are the worst of two corners given in either order, and the better remedy is picked from comparisons made by hand, one of them with a lesser ripple under the stopband floor. A copy of the tool with tests/faults/lead_sign.patch, a deliberate test bug that gives the lead resistors the wrong sign, must refuse the filter, and the same copy without the patch passes that check.

tests/gmc.test holds these cases besides the reference runs. tests/gmid.test and tests/netlist.test hold the cases of the device tables, the cell netlists and the filter netlist. The filter cases compare the committed cells/lpf5.spice with what the tool writes from a fresh characterisation at tt, refuse a characterisation with a figure missing, repeated, garbled or negative and a missing one, check the node loss and the MIM sizes by hand, one just over 8 pF and one under 7 um, and compare the characterisation with a second simulation in a transient.

- Tables with a missing, garbled, repeated or nan row, a missing table, a point just past the grid and a length off it are refused. So are a corner that the lock does not name, the kit nokit, a lock with an unreadable corner line, a run without ngspice on the PATH and a failed run.
- Cell specifications with a missing key, a garbled size, a negative or non-numeric value, a short list and an unknown key are refused, and nothing is written.
- Each sizing limit is checked just past it, and the least top code, the greatest bottom code and the greatest step are each checked with unequal corners in both orders. Fingers just past 5.5 um and under 0.15 um, an estimate that does not rise and one that is not a number are reported.

- Bad specifications, each refused with its message and no output folder: orders 1, 2, 4 and 5.0, ripple 0 and -0.01 dB, stopband ratios 1 and 0.999, the garbled numbers 0.5x and 0x10, a missing key, a missing file, a repeated key, an unknown key, a line of three words, both stopband forms, the kit nokit, node loss -0.001 and 0.051, five replica units, integration windows of 8 and 17 cycles (k of 1.447 and 3.075), and pin capacitance just over node l4's pair.
- The same keys just inside their limits are taken: order 3, 0.01 dB of ripple, windows of 9 and 16 cycles, one replica unit, and pin capacitance just under node l4's pair.
- Hand calculations of the unit capacitance, the pair of node n1 with and without pin capacitance, and the replica's k with its half step and its leak correction.
- The measurement procedures on short curves: an edge just inside and just past the ceiling, maxima and minima in both orders, curves that stop short of their band, garbled, unequal or falling frequency lists, notches under and past the depth, and missing or garbled result files.
