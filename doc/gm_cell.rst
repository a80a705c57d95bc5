gm_cell, the unit transconductor
================================

Design
------

gm_cell is the one transconductor of the filter. It has two mirrored halves, a and b, each the self-biased inverter amplifier of the reference paper (CMOS Low-voltage Filter for RFID Reader Using a Self-biased Transconductor, section 2, figure 3). Half a takes inp on its input inverter M1a and M2a and inn on its output inverter M3a and M4a, and drives outp. Half b takes the inputs crossed and drives outn. The input inverter's drain is the self-bias node of its half, which gates the tails M5 (pmos) and M6 (nmos). Both tails run in triode.

M8 sits between M6 and VSSA with its gate on the line vtune_n and sets the current of its half. The line is shared by the eleven cells of the filter and the replica of the tuner, and one tuning DAC, tune_dac, drives it, so a cell holds no code logic. The current is set from VSSA only. A second current source on VDDA would fix the same current twice, and the mismatch of the two would move the output common mode until one of them left saturation (design review R19). M8 runs in saturation (section M8's region).

MC1 and MC2 are wide switches that tie the upper and the lower tail nodes of the two halves together, so the tail nodes are a virtual ground for the differential signal (design review, change C1). A MIM of about 2 pF between the two bias nodes holds their difference through the 0.3 us of the large-signal row and leaves their common mode free (design review, change C5).

Each output carries a common-mode load of four inverters fed from the tail nodes of its own half, one with its input tied to its output and one cross-coupled from the other output. The load inverters have the output inverter's lengths at a twentieth of its W/L, so their gm is a fixed share of Gm over process and temperature. The cross-coupled inverter is 1.28 times the diode-connected one, which cancels most of the output inverter's conductance.

gm_cell_single is half a alone, with its tails and M8, kept for the gain comparison. gm_cell has 25 devices and gm_cell_single 7.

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
   * - vtune_n
     - in
     - the tuning line, gate of M8 in both halves, from tune_dac
   * - vdda, vssa
     - supply
     - 1.2 V analog supply and its return

Tuning DAC
~~~~~~~~~~

tune_dac turns the 8-bit code into vtune_n. Its current flows into one of four diode-connected copies of M8, whose gate is the line, so M8 in every cell mirrors it. The code keeps the plan's two fields.

- A beta multiplier sets the reference. RN2 is eight times RN1 and its source sits on a rppd resistor, RP1 and RP2 mirror the two branches, and a long pmos RS with its gate on VSSA lifts the loop out of its state without current at power-up.
- The six fine bits switch binary fingers of one pmos mirror of the reference, 1 to 32 fingers beside a base of 130. Each finger has its own switch on the VDDA side, and the base has one that is always on, with switch widths in the same ratio, so every finger sees the same drop.
- The two coarse bits select one of four diode copies of M8, of 108, 72, 48 and 32 fingers of M8's finger and length. The ranges therefore step by 1.5 in current, and the fine steps are a near-constant fraction of the range they lie in. Two nmos switches in series between the line and the drain of each copy decode the coarse bits, so the copy's gate and source sit where those of M8 do, and each copy's switches are as wide as its fingers in one ratio, so that both copies at a carry see the same drop.
- The code bits are rebuffered by inverters on VDDA, and a MIM of 20 um by 20 um decouples the line to VSSA.

The diode copies are four times M8 in the ratio of current, so the DAC carries about four times a half's current. That makes the line settle faster, since the copy's gm grows faster than the gate it adds to the line, and it halves the mismatch between two copies, which sets the step at a coarse carry. With copies of M8's own size, 3 of 30 samples of tune_dac at tt were not monotonic at a carry and the line took 5.7 us to settle at fast.

In probes outside the repository, a first version cascaded the coarse stages as mirrors between diodes. At a coarse carry the current of a diode changed, and with it its drain voltage against that of its mirror, and Gm fell by up to 3.4% at the carries of one coarse bit. Selecting a diode copy leaves every mirror at a fixed ratio. Fine switches on the drain side lost current at the low voltage of the line, which switches on the VDDA side cured. Select switches of one width left the carry from code 63 to 64 falling by 0.2% at fast, 85 C and 1.08 V, where the largest copy's switches dropped the most, which switches in the ratio of the copies cured.

The fine field has six bits. Five would step by (1.5 - 1) / 32 of the current, 1.56%, at the bottom of each range, over the 1.5% of tune_dac_step (design review R21). The base of 130 fingers in place of 128 makes each range end 1.5% short of the next, so that every coarse carry rises. The code pins are coarse1, coarse0 and fine5 to fine0, MSB first, and the tuning logic follows them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - coarse1, coarse0
     - in
     - range select, coarse1 is the most significant bit of the code
   * - fine5 to fine0
     - in
     - fine bits inside the range, fine0 is the least significant bit
   * - vtune_n
     - out
     - the tuning line to the gates of M8
   * - vdda, vssa
     - supply
     - 1.2 V analog supply and its return

tune_dac has 53 devices. tests/dac.test compares the steps of Gm at six pairs of codes with a hand calculation from the fingers of the fine mirror and the diode copies, with Gm taken as a power of the DAC current whose exponent comes from the two end codes. At tt the exponent is 0.70, and the simulated steps lie within 10% of the hand figures, for example 0.585% against 0.535% for the least fine bit and 0.709% against 0.721% at the first carry. A mirror of twice its fingers or a coarse bit swapped with a fine bit falls far outside the test's 25%.

Sizes
~~~~~

``bin/gmc netlist design/gm_cell.tcl`` writes all three schematics from the specification and the gm/ID tables of slow and fast (The gmc tool, section Cell netlists). The table gives each size that the tool chooses and the figure that set it, from build/gmc/gm_cell/sizing.txt. The other sizes are keys of the specification, and its comments give their reasons.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Set by
   * - M2, M4 (nmos inverters)
     - 42.72/5.66 um, 8 fingers
     - the gate area of 242 um2 for gm_psrr, and the least gm/ID (17.5 at slow) of the candidate lengths that leave the headroom reserve of 0.45 V at slow and the top code, with 5 mV to spare. The fingers come in a multiple of four for the common-centroid array of the layout, each rounded to 10 nm. In twelve fingers of 3.56 um under the largest finger of 5 um, the cell compressed more, gm_large 1.31% against 1.13% at fast and 1.09% against 0.96% at ss_cold on the schematic, so the largest finger is 5.5 um
   * - M1, M3 (pmos inverters)
     - 40/4 um, 8 fingers
     - the gate area of 160 um2 and the same choice
   * - M8
     - 75/8 um, 15 fingers
     - a gate area of 600 um2, three sigmas of a 4 mV um threshold at the weak-inversion gm/ID of fast (40.8) within gm_tracking's 2%, and the longest candidate length whose saturation voltage at slow and the top code stays under 150 mV (124 mV)
   * - CM load
     - 2.14/5.66 um nmos, 2/4 um pmos, cross-coupled 1.28 times
     - a twentieth of the output inverter's W/L
   * - Fine field of tune_dac
     - 6 bits on a base of 130 fingers of 1/8 um
     - the step at the bottom of a range, 0.5/64 of the current, against tune_dac_step's 1.5%, where five bits step by 1.56%
   * - Diode copies
     - 108, 72, 48 and 32 fingers of 5/8 um
     - the coarse ratio of 1.5 in whole fingers, at four times M8
   * - Reference resistor
     - rppd, 0.5/65.75 um, 34.2 kohm
     - the DAC's range centred on the range the cell needs, lengthened by the trim of 1.2

gm_cell has 25 devices against 40 and tune_dac 53 against 60.

Layout
~~~~~~

layout/gm_cell.py draws the cell with the project's row library (layout/lib), and takes every size from cells/gm_cell.spice, so a size lives only in the schematic. Each row is centred on the cell's vertical axis and half b is drawn as the mirror image of half a, so every device of half a has its twin at the mirror place. Every PMOS row lies in an n+ ring on VDDA and every NMOS row in a p+ ring on VSSA. The rows run from top to bottom as below.

.. list-table::
   :header-rows: 1

   * - Rows
     - Devices
     - Arrangement
   * - 1, pmos
     - M5, CM-load pmos
     - M5 of each half in two parts at the ends, the load devices in the middle, each beside its twin
   * - 2 and 3, pmos
     - M1, M3, MC1
     - two parts of each device in each row with its twin at the mirror place, the twins swapping places from one row to the next, a dummy at each end, MC1 in the middle of the lower row
   * - 4 to 7, nmos
     - M2, M4, MC2
     - four parts of each device in a Latin square, each device once in every row and every column with its twin mirrored, a dummy at each end, MC2 in the middle of the top row
   * - 8, nmos
     - M6, CM-load nmos
     - as row 1
   * - 9 to 11, nmos
     - M8
     - one finger a part, the halves alternating along each row and every other row starting with half b, so that vtune_n crosses both halves alike
   * - 12
     - the bias MIM
     - one device of 36 um by 36 um, its top plate on biasa

The cell is 98.99 um by 154.91 um, 15,335 um2, under the 20,000 um2 of gm_area but over the goal of 10,000 um2. The MIM's row is 99 um by 40 um with about 2,400 um2 of it empty. In a trial outside the repository, on the cell with nmos inverters of twelve fingers, a version of 20 narrower rows came out only 7% smaller, so we kept the wider one. The MIM could sit over the transistor rows, on metal above the router's, which the library does not draw yet.

gm_cell_single is drawn the same way by layout/gm_cell_single.py, 54.95 um by 100.47 um. layout/tune_dac.py draws tune_dac, 242.69 um by 233.54 um. There the fine sources are cut into single fingers on one grid, symmetric about its centre, with every source's centre of gravity within 0.27 um of the grid's centre, and the diode copies into units of two fingers on a grid of the same kind. The reference mirror and its nmos pair are common-centroid rows, the rppd lies beside RN2, and the decoupling MIM beside the select switches.

All three cells pass drc, lvs and pex in ``signoff run signoff/rx_filter.toml`` on this commit, and make check-rings finds every MOS device in a closed ring of its kind tied to its supply.

M8's region
~~~~~~~~~~~

The plan leaves M8's region open. Saturated, M8 mirrors the DAC current and fixes the current of its half. In triode, with its gate from a servo on a replica half, the tail would stay resistive under signal as in the thermometer cell. We compared both on the schematic with the present inverters (an ideal current into a diode copy of M8, or an ideal voltage on the line, in probes outside the repository).

- At the target Gm the half draws 2.4 uA to 4.3 uA over the corners, and the foot of the half, M8's drain, sits at 0.28 V to 0.66 V, a drop that the rest of the half sets. A triode M8 needs an overdrive above that drop, so its gate must sit near VDDA, which leaves no room for the DAC or a servo that drives it. A long M8 of 1/30 um with its gate at 1.08 V, the supply of the slow corner, did not reach the target Gm at slow.
- The large-signal error came out the same for every M8 size at the same Gm, since the cell's state is fixed by its Gm. The cause was not M8's region. At 15 mV the two bias nodes part by up to 0.66 V within the 0.3 us of the row, the tails follow, and the halves compress like a differential pair.

We therefore run M8 in saturation, where the headroom row holds with margin, and fixed the large-signal row with the bias capacitor (design review, change C5). The attempts on gm_large follow, the first three in the probe and the rest with benches/gm_code.sp.

.. list-table:: Chord Gm at 15 mV against small signal, %, schematic
   :header-rows: 1

   * - Attempt
     - tt
     - slow
     - fast
     - ss_cold
     - ff_hot
   * - Present inverters (W/L 10 and 40), probe
     - 5.2
     - 6.5
     - 4.1
     - 7.6
     - 3.1
   * - Inverters at half the W/L, same area, probe
     - 3.7
     - 4.8
     - 2.5
     - 5.4
     - 2.3
   * - Inverters at a quarter of the W/L, probe
     - 3.2
     - 4.2
     - 2.5
     - 8.4
     - 2.2
   * - Tool's inverters, no bias capacitor
     - 3.3
     - 3.5
     - 2.7
     - 8.7
     - 1.5
   * - Gates of 100 um2 from each bias node to both rails
     - 0.74
     - 0.52
     - 1.05
     - 0.98
     - 0.10
   * - MIM of 2 pF between the bias nodes, M6 of 30/1 um
     - 0.69
     - 0.44
     - 1.18
     - 0.99
     - 0.41
   * - The same, nmos inverters in 12 fingers of 3.56 um for the layout
     - no figure
     - no figure
     - 1.31
     - 1.09
     - no figure
   * - The same, nmos inverters in 8 fingers of 5.34 um, M6 of 33/1 um, extracted (adopted)
     - 0.68
     - 0.44
     - 1.16
     - 0.98
     - 0.37

The gates to the rails held the common mode of the bias nodes as well, and a gyrator pair then peaked by 5.1 dB at fast against the 3 dB of gm_cm_peaking, so we kept the floating MIM, under which no corner peaks. An ideal capacitor of 1 pF or 3 pF between the bias nodes gave 1.30% and 1.10% at fast in the probe. The fast corner stays 0.16 points over on the extracted cell, listed in signoff/pending. There the devices are deepest in weak inversion, and the two halves share the current that M8 fixes. Narrow fingers of the nmos inverters compressed more, so the drawn cell takes eight fingers of 5.34 um.

M6 went from 20/1 um to 30/1 um, since at ss_cold and the top code M6 had left triode by 0.3 mV. On the extracted cell with the wider inverter fingers, 30/1 um left it 0.9 mV into saturation there, so M6 is now 33/1 um and keeps 3.0 mV. Wider tails raise the large-signal error. At fast the extracted cell gave 1.136% with 30 um and 1.163% with 33 um, and at ss_cold 30 um gave 0.96% on the schematic and 33 um 0.98% extracted.

Normal operation
----------------

The figures below come from ``signoff run signoff/rx_filter.toml`` on this commit, on the extracted gm_cell and tune_dac with their fingers merged (README, section Merged fingers). Gm is the current into outp per volt of differential input, read by an AC analysis at 1 MHz with the outputs shorted together and the inputs at the output common mode. Every bench drives the cell through tune_dac and hangs the gates of M8 in eleven more cells on the line (benches/line_load.inc). ss_cold is corner slow at -40 C and ff_hot corner fast at 85 C and 1.08 V, the two crossings of the plan.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - slow
     - fast
     - sf
     - fs
     - ss_cold
     - ff_hot
   * - Gm at top code, uS (at least 57.5)
     - 84.17
     - 68.60
     - 104.72
     - 83.81
     - 84.39
     - 69.62
     - 88.55
   * - Gm at bottom code, uS (at most 43.5)
     - 27.02
     - 21.87
     - 33.88
     - 26.92
     - 27.05
     - 20.68
     - 30.12
   * - Monotonic (1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Largest step in the window, % (at most 3)
     - 0.74
     - 0.71
     - 0.78
     - 0.75
     - 0.73
     - 0.75
     - 0.94
   * - DC gain, dB (at least 40)
     - 44.6
     - 42.5
     - 49.1
     - 44.6
     - 44.6
     - 55.5
     - 40.8
   * - Gm at 10 kHz over 1 MHz, less 1, % (at most 16)
     - 6.28
     - 8.61
     - 4.29
     - 5.55
     - 6.86
     - 8.18
     - 4.99
   * - Chord Gm at 15 mV against small signal, % (at most 1)
     - 0.68
     - 0.44
     - 1.16
     - 0.65
     - 0.72
     - 0.98
     - 0.37
   * - Power-up, common mode, % (at most 2)
     - under 0.001
     - under 0.001
     - under 0.001
     - under 0.001
     - under 0.001
     - under 0.001
     - under 0.001
   * - Power-up, supply current, % (at most 2)
     - under 0.01
     - under 0.01
     - under 0.01
     - under 0.001
     - under 0.01
     - under 0.01
     - under 0.001
   * - Common-mode peaking of a gyrator pair, dB (at most 3)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - M8 over the greater of 80 mV and vdss at the top code, mV (at least 0)
     - 278.3
     - 131.1
     - 437.9
     - 279.4
     - 277.1
     - 101.0
     - 249.2
   * - Least region margin at the top code, mV (at least 0)
     - 51.4
     - 66.3
     - 29.0
     - 43.5
     - 57.9
     - 3.0
     - 29.9
   * - Gain over gm_cell_single, dB (stretch, at least 5.5)
     - 9.9
     - 8.7
     - 13.0
     - 9.9
     - 9.9
     -
     -

The rows over 30 mismatch samples come from the same run. The crossings run without samples.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - slow
     - fast
     - ss_cold
     - ff_hot
   * - Net output conductance, % of Gm (0 to 1), least and greatest
     - 0.56, 0.70
     - 0.76, 0.88
     - 0.27, 0.46
     - 0.18
     - 0.96
   * - Supply rejection, dB (at least 57), worst
     - 72.9
     - 73.8
     - 71.2
     - 91.4
     - 94.0
   * - Gm of two cells on one line, % apart (at most 2), worst
     - 0.75
     - 0.60
     - 1.04
     -
     -
   * - Output common mode against vcm, mV (at most 30), worst
     - 5.82
     - 5.48
     - 6.19
     - under 0.01
     - under 0.01
   * - Power-up over 30 samples, common mode and current, % (at most 2)
     - under 0.01
     - under 0.01
     - under 0.01
     -
     -

The tune_dac rows are over 30 samples at tt, and the settling rows at the corners the plan names.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Figure
   * - tune_dac_monotonic, Gm at DC against code (1 in every sample)
     - 1 in all 30 samples
   * - tune_dac_step, largest step, % (at most 1.5)
     - 0.70 to 1.36 over the samples
   * - tune_dac_settling, fast, bottom code and the coarse carry, % after 7 us (at most 0.1)
     - 0.016
   * - tune_dac_settling_slow, slow, top code and the coarse carry, % after 7 us (at most 0.1)
     - 0.065

Of the four changes at each corner, both ways across the coarse carry between codes 127 and 128 and both ways across one step, the slowest took 3.5 us at fast and 5.8 us at slow to stay within 0.1%. The last part follows the cell's low-frequency doublet, the self-bias loop of the replica settling to the new current, not the line, so each tuning window begins with a settling phase of 7 us (design review R20). A search of eight bits then takes about 64 us.

Supply rejection
~~~~~~~~~~~~~~~~

The extracted cell rejects VDDA by at least 71.2 dB over the 90 samples of gm_psrr at tt, slow and fast, where the thermometer cell's schematic gave 58.4 dB at slow. Without mismatch the halves cancel, so the row gm_psrr_balance of our own holds the layout's own imbalance at 80 dB or more at every corner and both crossings. Eleven cells that share that term cost the filter at most 22.4 dB and leave 57.6 dB (design review R14).

.. list-table:: gm_psrr_balance on the extracted cell, from ``signoff run signoff/rx_filter.toml`` on this commit, at least 80 dB
   :header-rows: 1

   * - tt
     - slow
     - fast
     - sf
     - fs
     - ss_cold
     - ff_hot
   * - 92.5 dB
     - 91.6 dB
     - 93.2 dB
     - 92.7 dB
     - 92.3 dB
     - 91.4 dB
     - 94.0 dB

The schematic gives over 120 dB at every corner, so the extracted figure comes from the wiring. ``signoff extract signoff/rx_filter.toml gm_cell`` followed by ``$PYTHON_EXE layout/twin_coupling.py build/extracted/gm_cell.spice gm_cell`` lists the coupling between twin nets of the two halves. The ten pairs of largest difference are below. The largest is the line's coupling to the feet of the two halves, which sit at a low-impedance node of M8's drain, and the bias nodes couple unequally to VSSA and to the outputs.

.. list-table:: Extracted coupling between twin nets of the two halves, the ten pairs of largest difference
   :header-rows: 1

   * - Pair
     - Coupling
     - Twin pair
     - Coupling
   * - foota, vtune_n
     - 34.75 fF
     - footb, vtune_n
     - 22.10 fF
   * - biasb, vssa
     - 23.42 fF
     - biasa, vssa
     - 15.36 fF
   * - biasb, bottoma
     - 8.04 fF
     - biasa, bottomb
     - 1.48 fF
   * - biasb, outp
     - 11.16 fF
     - biasa, outn
     - 5.02 fF
   * - biasa, outp
     - 11.21 fF
     - biasb, outn
     - 5.95 fF
   * - bottoma, inp
     - 10.47 fF
     - bottomb, inn
     - 6.11 fF
   * - inn, outn
     - 16.78 fF
     - inp, outp
     - 12.49 fF
   * - outp, topb
     - 6.14 fF
     - outn, topa
     - 2.76 fF
   * - biasb, inn
     - 14.29 fF
     - biasa, inp
     - 11.68 fF
   * - inp, topa
     - 6.81 fF
     - inn, topb
     - 4.75 fF

The fault of a half mis-sized (tests/faults/half_mis_sized.patch, M4a 10% narrower than M4b) brings every sample under 57 dB, 52.7 dB to 55.4 dB over the 90 samples in the sign-off run of this commit, which catches it on the extracted cell (design review R17).

Common mode
~~~~~~~~~~~

The cell's gain from input to output common mode is 0.06 to 0.14 at DC and 0.94 to 1.35 at 1 MHz at the five corners (benches/gm_common_mode.sp). A gyrator pair with the plan's smallest node capacitance does not peak over its 100 Hz value at any corner or crossing, and a kick of 20 nA of common-mode current for 200 ns at one node has decayed to at most 0.009% of its peak after 30 us (benches/gm_cm_kick.sp). The common-mode stability of the whole ladder stays open in signoff/pending.

Gain equations
~~~~~~~~~~~~~~

tests/reference/gain_equations.py derives the gains with sympy from the node equations of one half, as in the section of the same name below, with the nmos tail now M6 over M8 folded into one device from the bottom node to the rail and the line held at AC ground. From the run that tests/gain.test leaves in build/tests/gain on this commit, at tt and the code nearest target, the derived gains lie within 0.02% of the simulated ones, 169.93 against 169.90 for gm_cell and 54.15 against 54.15 for gm_cell_single, and equation (7) lies 2.6% over gm_cell_single. The simulated ratio is 3.14, 9.93 dB. Equation (3) misses gm_cell by 36% for the reasons given below, the tied tails and the CM load's cross-coupled inverter.

Comparison with the thermometer cell
------------------------------------

The thermometer figures come from ``signoff sim signoff/rx_filter.toml BENCH --corner C --schematic`` on commit e5263ba for the benches gm_code, gm_small_signal, gm_powerup, gm_cm_loop and gain at every corner. On that schematic the transient operating point of gm_code failed at slow, fs and ff_hot, as it had before, so those cells of the table give the extracted figures of the cell note at e5263ba where it has them and stay empty where it has none. The lean figures are those of the tables above.

.. list-table:: Thermometer (e5263ba, schematic unless marked) against lean (extracted, lpf5 on its schematic)
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - sf
     - fs
     - ss_cold
     - ff_hot
   * - Gm at top code, uS
     - 140.0 / 84.2
     - 66.7 extracted / 68.6
     - 291.9 / 104.7
     - 141.5 / 83.8
     - 139.0 extracted / 84.4
     - 87.5 / 69.6
     - no figure / 88.6
   * - Gm at bottom code, uS
     - 16.4 / 27.0
     - 6.8 extracted / 21.9
     - 40.8 / 33.9
     - 16.7 / 26.9
     - 16.2 extracted / 27.1
     - 9.3 / 20.7
     - no figure / 30.1
   * - Largest step in the window, %
     - 2.37 / 0.74
     - 2.27 extracted / 0.71
     - 2.11 / 0.78
     - 2.35 / 0.75
     - 2.38 extracted / 0.73
     - 2.74 / 0.75
     - no figure / 0.94
   * - DC gain, dB
     - 45.2 / 44.6
     - 42.8 extracted / 42.5
     - 50.7 / 49.1
     - 45.1 / 44.6
     - 45.4 extracted / 44.6
     - 56.2 / 55.5
     - 39.1 extracted / 40.8
   * - Gm at 10 kHz over 1 MHz, less 1, %
     - 8.28 / 6.28
     - no figure / 8.61
     - 4.12 / 4.29
     - 7.73 / 5.55
     - no figure / 6.86
     - 14.6 / 8.18
     - no figure / 4.99
   * - gm_large, chord Gm at 15 mV against small signal at the tuned code, %
     - 0.18 / 0.68
     - 0.71 extracted / 0.44
     - 1.35 / 1.16
     - 0.13 / 0.65
     - 0.35 extracted / 0.72
     - 2.97 / 0.98
     - no figure / 0.37
   * - Net output conductance, %, greatest of 30 samples
     - 0.69 / 0.70
     - 0.91 / 0.88
     - 0.43 / 0.46
     - 0.70 / no samples
     - 0.68 / no samples
     - 0.18 / 0.18
     - 1.19 / 0.96
   * - Supply rejection, dB, worst of 30 samples
     - 59.7 / 72.9
     - 58.4 / 73.8
     - 61.0 / 71.2
     - 60.0 / no samples
     - 59.6 / no samples
     - 133.4 / 91.4
     - 136.7 / 94.0
   * - Common-mode peaking of a gyrator pair, dB
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Gain over gm_cell_single, dB
     - 9.1 / 9.9
     - 7.9 / 8.7
     - 12.9 / 13.0
     - 9.0 / 9.9
     - 9.3 / 9.9
     -
     -
   * - lpf5 best code
     - 61 / 121
     - 109 / 192
     - 2 / 49
     - 59 / 122
     - 61 / 120
     -
     -
   * - lpf5 passband edge, MHz
     - 1.410 / 1.404
     - 1.397 / 1.402
     - 1.398 / 1.402
     - 1.398 / 1.402
     - 1.397 / 1.402
     -
     -
   * - lpf5 ripple, dB
     - 0.508 / 0.311
     - 0.622 / 0.314
     - 0.580 / 0.534
     - 0.480 / 0.318
     - 0.524 / 0.307
     -
     -
   * - lpf5 stopband, dB
     - 51.19 / 52.11
     - 50.88 / 51.47
     - 51.86 / 53.11
     - 51.13 / 52.10
     - 51.21 / 52.11
     -
     -
   * - lpf5 power, mW
     - 0.105 / 0.155
     - 0.119 / 0.182
     - 0.095 / 0.121
     - 0.105 / 0.155
     - 0.104 / 0.154
     -
     -

The lean cell's code range is narrower, its steps are a third as large, and it rejects the supply by about 13 dB more in the worst sample. It has about a twentieth of the devices, so a filter simulation costs far less (README, CI time). It compresses more at tt and sf, but less at fast and ss_cold, where the thermometer cell missed the row. At a held code Gm now moves by 1.45% to 1.62% for 30 mV more on VDDA and by -0.03% to -0.53% for 10 C more, where the thermometer cell moved by 6.2% to 13.1% and 1.6% to 5.1% (``signoff sim build/helper_benches/extra.toml gm_held`` at the five corners).

The rows of lpf5 come from the best bench on the schematic, ``signoff sim signoff/rx_filter.toml best --schematic`` on e5263ba for the thermometer cell, and the lpf5 note (lpf5 at its best code, section Results) gives the lean figures with their run. The lean filter keeps 0.6 dB to 1.3 dB more stopband and less ripple at every corner, and it draws about 50% more current, 0.12 mW to 0.18 mW against 3 mW.

The thermometer cell
--------------------

The sections below describe the cell with the thermometer tail as it stood at e5263ba, which the lean cell replaces. They keep its figures and studies. Where they say this commit or the adopted cell, they mean the commit that made each figure, and their ports and code refer to that cell.

Design
~~~~~~

gm_cell is the one transconductor of the filter. It has two mirrored halves, a and b, each the self-biased inverter amplifier of the reference paper (CMOS Low-voltage Filter for RFID Reader Using a Self-biased Transconductor, section 2, figure 3). Half a takes inp on its input inverter M1a and M2a and inn on its output inverter M3a and M4a, and drives outp. Half b takes the inputs crossed and drives outn. The input inverter's drain is the self-bias node, which drives the gates of every tail segment of its half. gm_cell_single is half a alone with the same code logic, kept for the gain comparison.

MC1 and MC2 are wide switches that tie the upper and the lower tail nodes of the two halves together. With the tail nodes tied, the tail is a virtual ground for the differential signal. The bias nodes of the two halves then move in opposite senses and their effects on the shared tail cancel. Weak links left the bias node in the signal path, and Gm at the top code fell to half between DC and 1 MHz (design review, change C1).

Each output carries a common-mode load of four inverters fed from the tail nodes of its own half, one with its input tied to its output and one cross-coupled from the other output. The load inverters have the output inverter's lengths at a twentieth of its W/L, so their gm is a fixed share of Gm, about 5%, over process and temperature. The cross-coupled inverter is 1.22 times the diode-connected one, which cancels most of the output inverter's conductance (section Third pass).

Ports
^^^^^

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
^^^^

The code has seven bits. Each half has a pmos and an nmos tail, and each tail has four banks that add up as a thermometer. Every tail device is gated by the bias node of its half, and every segment hangs from the rail and reaches the tail node through one switch.

- Bank 0 holds the bottom segment, which has no switch and is always on, and five binary fine segments.
- Bank c above it holds a lead segment and five binary fine segments. The lead segment is on once the coarse code reaches c.
- Fine segment i of bank c is on when the coarse code equals c and fine bit i is set, and it stays on once the coarse code passes c.

Going from fine code 31 of bank c to fine code 0 of bank c + 1 therefore keeps every device of bank c on and adds the lead segment of bank c + 1, one step of the new bank. Gm rises across every bank boundary at every corner, whatever the ratio of the banks' conductance per square. Inside a bank, the fine segments are binary because they are built from one unit device.

A segment that is off has its switch open on the tail node side, so its internal nodes sit at the rail through its own channel. A first version put one switch per bank on the rail side, and then the segments of an idle bank formed islands tied to the tail node only by channels near threshold. ngspice lost the operating point on these islands at some codes of sf, fast and ss_cold, and hanging every segment from the rail cured every case we had seen fail.

The bottom segment is 40 steps of bank 0, so the first step is 2.5% of the tail conductance. The step of each higher bank is a fixed fraction of the tail conductance at its start, 2.7%, 2.8% and 3.3% for banks 1 to 3, and the tail conductance spans 13.5 times from code 0 to code 127. Bank 3 takes the largest fraction because its codes serve the slow corners, where Gm follows the tail conductance least. The enables of the 20 fine segments and 3 lead segments are decoded once per cell on VDDA and shared by both halves and both tails. Three gates form "above 0" (coarse1 or coarse0), "above 1" (coarse1) and "above 2" (coarse1 and coarse0), and one gate and an inverter per fine segment form its enable and complement.

Every tail device is a finger 0.3 um wide, and all devices of a bank have the bank's length. A fine segment smaller than the bank's unit is a series stack of unit fingers, and a larger one is a set of parallel fingers. The unit of bank 0 is 8 steps, of bank 1 and 2 it is 4 steps and of bank 3 it is 2 steps, which keeps the lengths of the four banks within a factor of 2.3 of each other. In a probe of single devices near threshold outside the repository, the conductance per square moved by up to 33% between widths of 0.15 um and 2.4 um at the fast corner, and that of the nmos by up to 35% between lengths of 3 um and 50 um, so a binary weight is never drawn by width or length alone (design review, change C3).

Sizes
^^^^^

The sizes live in design/gm_cell.tcl, and ``bin/gmc gmid`` and ``bin/gmc netlist`` write both schematics from it (The gmc tool, section Cell netlists). The layout reads them from the schematic.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Fingers
   * - Input inverter M1 (pmos), M2 (nmos)
     - 80 / 2, 49.2 / 4.92
     - 16, 12
   * - Output inverter M3 (pmos), M4 (nmos)
     - 80 / 2, 49.2 / 4.92
     - 16, 12
   * - CM load, diode-connected (pmos, nmos)
     - 4 / 2, 2.46 / 4.92
     - 1, 1
   * - CM load, cross-coupled (pmos, nmos)
     - 4.88 / 2, 3 / 4.92
     - 1, 1
   * - Tail links MC1 (pmos), MC2 (nmos)
     - 20 / 0.13
     - 4
   * - Tail fingers, nmos, banks 0 to 3
     - 0.3 / 19.95, 0.3 / 20.25, 0.3 / 10.33, 0.3 / 9.08
     - 1 per finger
   * - Tail fingers, pmos, banks 0 to 3
     - 0.3 / 9.97, 0.3 / 10.12, 0.3 / 5.17, 0.3 / 4.54
     - 1 per finger
   * - Bank and bit switches
     - 0.5 and 0.69 / 0.13
     - 1

Layout
~~~~~~

layout/gm_cell.py places the inverters of both halves in two common-centroid rows per device kind, with a dummy at each end, each device next to its twin of the other half and the halves swapped between the two rows. The tail links sit in the middle of the inner rows, and the CM-load devices of each kind form a row of their own beside them. The nmos inverter rows never fold and are the widest rows of the cell, 157 um, so every tail row folds to that width. The tails fill folded rows above and below, one bank of both halves to a row, half a mirrored by half b about the cell's centre line, with every tail finger its own entry so that a bank folds between any two fingers. The code logic forms folded rows at the top edge, where the code bits enter. Every nmos row sits in a p+ ring on vssa and every pmos row in an n+ ring on vdda.

Normal operation
~~~~~~~~~~~~~~~~

The figures below come from ``make signoff`` (``signoff run signoff/rx_filter.toml``) on the extracted netlists of this commit, at the five corners of the locked limits. Gm is the current into outp per volt of differential input, read by an AC analysis at 1 MHz with the outputs shorted together and the inputs at the output common mode. Each bench first finds the code nearest 50 uS with the search of benches/code_search.inc, which places each trial from the near-constant ratio of Gm between codes and relies on monotonic Gm. The rows gm_conductance and gm_psrr share the runs of one bench, gm_small_signal, and gm_code measures the rows gm_gain and gm_large at the code its scan finds, with no search. Study commands further down that name a bench gm_psrr, gm_conductance, gm_gain or gm_large were run before those benches were merged, and the merged benches print the same figures.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - slow
     - fast
     - sf
     - fs
   * - Gm at top code, uS (at least 57.5)
     - 139.6
     - 66.7
     - 290.3
     - 141.1
     - 139.0
   * - Gm at bottom code, uS (at most 43.5)
     - 16.4
     - 6.8
     - 40.8
     - 16.7
     - 16.2
   * - Monotonic (1)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Largest step in the window, % (at most 3)
     - 2.37
     - 2.27
     - 2.11
     - 2.35
     - 2.38
   * - DC gain, dB (at least 40)
     - 45.2
     - 42.8
     - 50.7
     - 45.1
     - 45.4
   * - Chord Gm at 15 mV against small signal, % (at most 1)
     - 0.35
     - 0.71
     - 1.40
     - 0.32
     - 0.35
   * - Power-up, common mode, % (at most 2)
     - under 0.001
     - under 0.001
     - under 0.001
     - under 0.001
     - under 0.001
   * - Power-up, supply current, % (at most 2)
     - under 0.001
     - under 0.001
     - under 0.001
     - under 0.001
     - under 0.001
   * - Gain over gm_cell_single, dB (stretch, at least 5.5)
     - 9.1
     - 7.9
     - 12.9
     - 9.0
     - 9.3

The rows over 30 mismatch samples come from the same run.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - slow
     - fast
   * - Net output conductance, % of Gm (0 to 1), least and greatest
     - 0.48, 0.71
     - 0.74, 0.93
     - 0.15, 0.46
   * - Supply rejection, dB (at least 57), worst and median
     - 58.1, 65.0
     - 56.2, 63.3
     - 60.6, 65.3

The layout of gm_cell is 39,101 um2 and that of gm_cell_single 20,896 um2 in the same run. The tail fingers fill most of the rows (section Thermometer tail), and the nmos inverter rows set the width.

The gain over gm_cell_single is larger than the 6 dB of equations (3) and (7) of the reference paper, because the CM load of gm_cell cancels most of its output conductance and gm_cell_single has no such load.

Gain equations
^^^^^^^^^^^^^^

tests/reference/gain_equations.py derives the gains with sympy from the node equations of one half. A half has the input inverter on the bias node, the output inverter on the output and the two tails with their gates on the bias node, and every transistor carries gm, gds and the body term. A differential signal moves the two halves of gm_cell in opposite senses, so each link is a conductance to a virtual ground at its middle, and the cross-coupled load sees minus its own output.

Under the reference paper's assumptions, equal input and output inverters and every output conductance and link small against every gm, with no body effect and no CM load, the single stage gives (gm1 + gm2) / (gd3 + gd4), its equation (7), and the parallel stage twice that, its equation (3), whatever the tails (CMOS Low-voltage Filter for RFID Reader Using a Self-biased Transconductor, section 2). The self-bias loop doubles the single stage. It holds the input inverter's own current, so the whole differential input reaches the output inverter. With links far stronger than the output conductances, as MC1 and MC2 are, the tails of the two halves are tied, and the parallel stage falls to (gm1 + gm2) / (gd3 + gd4), the single stage's gain.

The script then takes gm, gds and gmb of every device from an ngspice operating point of both cells at tt and the code nearest target, folds each tail bank into one device by its own node equations, and compares the derived gains with those of an AC analysis at 10 Hz in the same run. The figures below come from ``make test`` on this commit, from the run that tests/gain.test leaves in build/tests/gain.

.. list-table:: Open-loop gain at tt, schematic, code nearest target
   :header-rows: 1

   * - Cell
     - Simulated
     - Derived
     - Equation (7) or (3)
   * - gm_cell_single
     - 63.90
     - 63.90
     - 63.95, equation (7)
   * - gm_cell
     - 182.95
     - 183.13
     - 125.70, equation (3)

Both derived gains lie within 0.1% of the simulated ones, and equation (7) within 0.1% of gm_cell_single. The simulated ratio is 2.863, 9.14 dB, against the paper's 2. Equation (3) misses gm_cell by 31%, for two reasons outside the paper's model that pull in opposite senses. The strong links tie the tails, which alone would bring the ratio down to 1, and the CM load's cross-coupled inverter cancels most of the output conductance, which raises gm_cell's gain by about 2.9 times over the single stage.

Special cases
~~~~~~~~~~~~~

Supply rejection
^^^^^^^^^^^^^^^^

The cell meets its supply-rejection row in every sample at tt and fast and misses it at slow by 0.8 dB in the worst sample, and it is the main open risk of the design. The inverters are now larger than in the first cell (section Third pass). The split below was measured on the first cell, before the thermometer tail. Without mismatch the schematic rejects VDDA by more than 130 dB. VDDA ripple moves the upper tail node and the common mode of every node, and each device of the output inverter turns that into a current in proportion to its gm. The two halves cancel this current only as far as their output inverters match.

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

In a sizing probe on the first cell that we did not keep in the repository, M4 at 180 um2 and M3 at 90 um2 raised the worst sample at tt to 57.9 dB on the schematic, but cut Gm at the top code at slow to 42 uS, under its row. Scaling the input inverter with the output inverter keeps the code range, and the adopted cell has M4 at 242 um2 and M3 at 160 um2 (section Third pass).

Large signal
^^^^^^^^^^^^

The gm_large row steps the input to +15 mV and -15 mV and reads the output current 0.3 us later, about the replica's integration window, and compares the chord Gm with the one from steps of 0.5 mV. The cell compresses by 0.35% at tt and 1.40% at fast against 1%, where the first cell compressed by 1.11% and 1.85%. At the low codes of the fast corner the tail of each half limits the current, so the input and output inverters of a half share a nearly fixed current like a differential pair. At slow and ss_cold the chord Gm is higher than the small-signal Gm instead. Three attempts are in section Third pass, and none is adopted for this row.

Gm over frequency
^^^^^^^^^^^^^^^^^

Gm is not a pure conductance over the band. At 1 kHz it is 4% to 16% higher than at 1 MHz, and above 1 MHz its phase lags more and more, by 1.6 to 2.3 degrees at the passband edge of 1.4 MHz. We traced both effects to their devices on the schematic with ``build/venv/bin/python doc/gm_cell_frequency.py``. The script has ``bin/gmc characterise tt`` write its characterisation deck afresh and sets in it the process, VDDA and temperature of each corner of the locked limits and of the two crossings of the sign-off plan. It keeps the deck's search for the code nearest 50 uS at 1 MHz, then runs an S-parameter sweep from 1 kHz to 20 MHz at 40 points a decade and one more analysis at each frequency of the tables. Y21, from the differential input on port 1 to the output short on port 2, is negative at low frequency. We therefore take Gm as minus Y21, and its lag as minus its phase, which is 180 degrees less the phase of Y21. Each experiment below reruns the same deck at the code found, with one change. The 77 runs took 7 minutes on two cores, and the decks and logs stay in build/study/frequency.

.. list-table:: Magnitude of Gm in uS, schematic, code nearest 50 uS
   :header-rows: 1

   * - Frequency
     - tt
     - slow
     - fast
     - sf
     - fs
     - ss_cold
     - ff_hot
   * - Code
     - 64
     - 108
     - 11
     - 64
     - 65
     - 96
     - 74
   * - 1 kHz
     - 53.72
     - 57.64
     - 52.62
     - 54.35
     - 54.91
     - 58.32
     - 53.54
   * - 10 kHz
     - 53.59
     - 57.52
     - 52.48
     - 54.23
     - 54.77
     - 58.07
     - 53.50
   * - 45 kHz
     - 52.07
     - 55.74
     - 51.34
     - 52.82
     - 53.10
     - 55.22
     - 52.81
   * - 200 kHz
     - 49.82
     - 51.05
     - 50.47
     - 50.65
     - 50.55
     - 51.24
     - 50.67
   * - 1 MHz
     - 49.50
     - 49.91
     - 50.40
     - 50.34
     - 50.18
     - 50.66
     - 50.11
   * - 1.4 MHz
     - 49.49
     - 49.87
     - 50.41
     - 50.34
     - 50.18
     - 50.64
     - 50.10
   * - 2 MHz
     - 49.51
     - 49.86
     - 50.42
     - 50.35
     - 50.19
     - 50.64
     - 50.11
   * - 5 MHz
     - 49.71
     - 50.05
     - 50.62
     - 50.55
     - 50.39
     - 50.80
     - 50.35
   * - 20 MHz
     - 53.33
     - 54.04
     - 54.07
     - 54.18
     - 54.06
     - 53.90
     - 54.69

.. list-table:: Lag of Gm in degrees, same runs
   :header-rows: 1

   * - Frequency
     - tt
     - slow
     - fast
     - sf
     - fs
     - ss_cold
     - ff_hot
   * - 1 kHz
     - 0.08
     - 0.10
     - 0.06
     - 0.08
     - 0.09
     - 0.14
     - 0.04
   * - 10 kHz
     - 0.81
     - 1.00
     - 0.61
     - 0.74
     - 0.87
     - 1.39
     - 0.44
   * - 45 kHz
     - 2.33
     - 3.51
     - 1.28
     - 2.17
     - 2.54
     - 3.95
     - 1.59
   * - 200 kHz
     - 1.49
     - 3.17
     - 0.69
     - 1.42
     - 1.64
     - 2.35
     - 1.67
   * - 1 MHz
     - 1.45
     - 2.00
     - 1.22
     - 1.43
     - 1.49
     - 1.57
     - 1.64
   * - 1.4 MHz
     - 1.84
     - 2.28
     - 1.64
     - 1.81
     - 1.86
     - 1.86
     - 2.05
   * - 2 MHz
     - 2.47
     - 2.85
     - 2.29
     - 2.44
     - 2.49
     - 2.38
     - 2.73
   * - 5 MHz
     - 5.83
     - 6.23
     - 5.59
     - 5.78
     - 5.84
     - 5.38
     - 6.38
   * - 20 MHz
     - 22.02
     - 23.01
     - 21.30
     - 21.84
     - 22.00
     - 20.24
     - 23.84

The codes are those that the common-mode bench finds (section Common mode). From 1 MHz to 5 MHz the magnitude stays within 0.5% at every condition. The two effects meet near 1 MHz, so the lag there is never under 1.2 degrees.

.. list-table:: Lag at 1.4 MHz and the low-frequency step
   :header-rows: 1

   * - Condition
     - Lag at 1.4 MHz
     - Lag with the bias nodes held
     - Lag with the feed-forward cancelled
     - Gm at 1 kHz over Gm at 1 MHz
   * - tt
     - 1.84
     - 1.62
     - 0.22
     - 1.085
   * - slow
     - 2.28
     - 1.70
     - 0.58
     - 1.155
   * - fast
     - 1.64
     - 1.56
     - 0.08
     - 1.044
   * - sf
     - 1.81
     - 1.61
     - 0.21
     - 1.080
   * - fs
     - 1.86
     - 1.62
     - 0.24
     - 1.094
   * - ss_cold (ss, 1.08 V, -40 C)
     - 1.86
     - 1.48
     - 0.38
     - 1.151
   * - ff_hot (ff, 1.08 V, 85 C)
     - 2.05
     - 1.77
     - 0.28
     - 1.068

The lag at 1.4 MHz is the sum of the two columns beside it within 0.01 degrees. Most of it, 1.48 to 1.77 degrees, comes from a capacitive feed-forward through the output inverter, and the rest, 0.08 to 0.58 degrees, is the tail of the low-frequency doublet. The two parts below show each.

The feed-forward
^^^^^^^^^^^^^^^^

Above 1 MHz Gm behaves as gm - jwCff, a conductance less the admittance of a capacitance Cff from the inputs to the outputs. At tt and 20 MHz the capacitive term makes Gm lag by 22 degrees and raises its magnitude by 7.7%. We read Cff as minus the imaginary part of Gm over w at 20 MHz. The gates of XM3a and XM4a are on inn and their drains on outp, and each output inverter sees half the differential input, so Cff should be half the gate-to-drain capacitance of one output inverter. The operating point of PSP gives that capacitance in two parts, the intrinsic cdg and the overlap cgdol. Half their sum over XM3a and XM4a matches the measured Cff within 0.1 fF at every condition.

.. list-table:: Feed-forward capacitance and the doublet
   :header-rows: 1

   * - Condition
     - Cff at 20 MHz (fF)
     - Half of cdg + cgdol of XM3a and XM4a (fF)
     - Pole, zero (kHz)
     - Pole, zero with the bias node capacitance doubled (kHz)
   * - tt
     - 159.1
     - 159.1
     - 58.3, 63.3
     - 27.4, 29.7
   * - slow
     - 168.1
     - 168.1
     - 85.1, 98.3
     - 39.2, 45.4
   * - fast
     - 156.3
     - 156.3
     - 40.0, 41.8
     - 19.3, 20.1
   * - sf
     - 160.3
     - 160.4
     - 59.6, 64.3
     - 28.0, 30.3
   * - fs
     - 161.2
     - 161.2
     - 59.3, 64.8
     - 27.8, 30.4
   * - ss_cold
     - 148.4
     - 148.4
     - 57.0, 65.6
     - 26.5, 30.6
   * - ff_hot
     - 175.9
     - 175.9
     - 92.6, 99.0
     - 43.3, 46.3

To confirm it, we placed ideal capacitors of minus the operating point's value from inn to outp and from inp to outn, elements of the study only, and ran the cell again at each condition. At tt the results were these.

.. list-table:: Feed-forward experiments at tt, code 64
   :header-rows: 1

   * - Run
     - Lag at 1.4 MHz
     - Lag at 20 MHz
     - Gm at 20 MHz (uS)
     - Cff at 20 MHz (fF)
   * - As drawn
     - 1.84
     - 22.02
     - 53.33
     - 159.1
   * - Overlap cgdol of XM3 and XM4 cancelled
     - 1.57
     - 18.69
     - 52.20
     - 133.1
   * - Intrinsic cdg cancelled
     - 0.48
     - 3.78
     - 49.55
     - 26.0
   * - Both cancelled
     - 0.22
     - 0.00
     - 49.44
     - 0.0
   * - Bias nodes held
     - 1.62
     - 22.00
     - 53.36
     - 159.1
   * - Bias nodes held and both cancelled
     - 0.00
     - 0.00
     - 49.48
     - 0.0
   * - Only the output inverter gates driven
     - 1.63
     - 22.16
     - 53.17
     - 159.6
   * - Non-quasi-static model
     - 1.82
     - 22.56
     - 49.60
     - 151.4

With both parts cancelled, the lag at 20 MHz is under 0.01 degrees at every condition. With the bias nodes also held, Gm at 1 kHz, 1 MHz and 20 MHz agrees within 0.002% at every condition, 49.475 uS at tt, and its lag at 45 kHz, 1.4 MHz and 20 MHz is under 0.001 degrees. Apart from the tail of the doublet, the feed-forward is therefore the whole lag above 1 MHz in the kit's model. The intrinsic part is the larger, 133 fF of the 159 fF at tt, and the overlap alone accounts for a sixth.

- The cross-coupled loads XLXaP and XLXaN have their gates on outn. The short holds both outputs at one voltage, so these gates carry no differential signal in this measurement and add nothing to Cff, as the cancellation with XM3 and XM4 alone shows. Their own cdg and cgdol, about 20 fF a half at tt, lie between the two outputs in the filter and count in the output admittance, not in Gm.
- For the run with only the output inverter gates driven, a study copy of the cell has these gates on ports of their own, and the input inverter gates stay at the input common mode. The output inverter alone gives the whole Cff, so the input inverter adds nothing to it.
- The kit's cards for these devices use the quasi-static PSP model. We ran every condition once more on copies of the kit's low-voltage libraries in which these cards use the non-quasi-static PSP model, with 5 collocation points like the kit's RF cards. The lag at 1.4 MHz moved by at most 0.02 degrees. At 20 MHz the magnitude no longer rises, 49.60 uS instead of 53.33 uS at tt, so the magnitudes above 5 MHz depend on the model.

The doublet
^^^^^^^^^^^

At tt Gm is 8.5% higher at 1 kHz than at 1 MHz. The doublet's own lag, that of Gm over Gm with the bias nodes held, peaks at 2.34 degrees near 56 kHz. The path runs through the self-bias loop. The input inverter XM1a and XM2a drives biasa, which gates every tail device of half a, and half b mirrors it. A differential input moves the two bias nodes in opposite senses, so the tails of the two halves push opposite currents into the tail nodes, and these currents meet through the links MC1 and MC2. Above the pole, the capacitance of the bias node shorts this path. Four experiments at every condition fix it, and the table gives them at tt.

.. list-table:: Doublet experiments at tt, code 64
   :header-rows: 1

   * - Run
     - Gm at 1 kHz (uS)
     - Gm at 1 MHz (uS)
     - Lag at 45 kHz
   * - As drawn
     - 53.72
     - 49.50
     - 2.33
   * - Bias nodes held, 1 F from biasa and from biasb to vssa
     - 49.48
     - 49.49
     - 0.05
   * - Ideal links, 0 V from topa to topb and from bottoma to bottomb
     - 49.48
     - 49.49
     - 0.05
   * - Only the input inverter gates driven
     - 4.42
     - 0.32
     - 37.10
   * - Only the output inverter gates driven
     - 49.30
     - 49.30
     - 0.06
   * - Bias node capacitance doubled
     - 53.72
     - 49.48
     - 2.18

- Holding the bias nodes removes the step and the dip at every condition, and Gm at 1 kHz then lies 0.02% under Gm at 1 MHz.
- The ideal links leave the operating point as it is, since the two halves are symmetric. They give the same Gm as the held bias nodes within 0.001 uS at every condition, so the bias nodes reach the output only through the tail nodes, which MC1 and MC2 do not hold quite still.
- Driving the input inverter gates alone gives the whole step, 4.4 uS at 1 kHz at tt, which falls to 0.3 uS at 1 MHz. Driving the output inverter gates alone gives a flat 49.3 uS. The two runs add up to the cell's Gm within one part in a million over the sweep.
- A capacitor on each bias node equal to its own capacitance from the operating point, the cgg of every tail device and the cdd of XM1 and XM2, 5.17 pF at tt, moves the pole and the zero down by 2.08 to 2.17 times at every condition.

We fit K (1 + s/wz) / (1 + s/wp) to the ratio of Gm as drawn to Gm with the bias nodes held, from 1 kHz to 2 MHz. The fit holds within 0.6% at every condition, worst at slow, and gives the poles and zeros of the table above. At tt K is 1.085, the pole lies at 58.3 kHz and the zero at 63.3 kHz. One time constant at the bias node would halve both when its capacitance doubles. The shift of 2.13 at tt implies that 4.6 pF of the 5.2 pF acts, and 4.6 pF with the output conductance of XM1a and XM2a puts the pole at 54 kHz, 7% under the fit. Over the conditions this estimate falls 6% to 13% under the fitted pole, and we have not traced the difference. We read the pole as the capacitance of the bias node, the gate of its tail devices (section Thermometer tail), against the output conductance of the input inverter.

The tied tails cancel the bias nodes' effects only as far as the links are strong (section Design). At the code nearest 50 uS, the links of change C1 leave a step of 4% to 16% of Gm in this path below the doublet. The filter benches run this same cell, so their figures include both the doublet and the feed-forward.

Held code
^^^^^^^^^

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
^^^^^^^^^^^

benches/gm_common_mode.sp moves both inputs together at the code nearest 50 uS and reads the output common mode with the outputs shorted together. We ran it on the schematic of this commit with ``tclsh benches/standalone.tcl gm_common_mode``.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Gain at 10 Hz
     - Gain at 1 MHz
   * - tt
     - 64
     - 0.85
     - 0.79
   * - slow
     - 108
     - 0.83
     - 0.78
   * - fast
     - 11
     - 0.87
     - 0.79
   * - sf
     - 64
     - 0.85
     - 0.78
   * - fs
     - 65
     - 0.85
     - 0.79
   * - ss_cold
     - 96
     - 0.87
     - 0.83
   * - ff_hot
     - 74
     - 0.77
     - 0.68

With a gain below 1 the cell settles its own common mode. In the first cell the gain rose to 3.2 to 4.5 at 1 MHz, because the self-bias loop, slowed by 14,100 um2 of tail gate, no longer followed there. With the thermometer tail the bias node carries 1,018 um2 of gate, and the gain of the adopted cell is between 0.68 and 0.87 at 10 Hz and at 1 MHz at every corner and crossing. lpf5 must still show that the common-mode loops of the whole ladder are stable (signoff/pending).

Common-mode loop
^^^^^^^^^^^^^^^^

benches/gm_cm_loop.sp wires two cells as a gyrator, cell a from node x to node y and cell b from y back to x with its inputs crossed, at the code nearest 50 uS. Node x carries 10.7 pF and node y 16 pF per side, the L4 internal node and node 5 of the plan's ladder, its smallest gyrator pair. A common-mode current goes into x, and the bench prints cm_peaking_db, the peak of the common-mode voltage at x from 100 Hz to 100 MHz over its value at 100 Hz, with 50 points a decade. Each cell inverts its input common mode, so the pair is a positive common-mode loop.

.. list-table:: Common-mode loop of the gyrator pair
   :header-rows: 1

   * - Condition
     - cm_peaking_db, first cell, extracted
     - cm_peaking_db, adopted cell, extracted
     - Kick undershoot, schematic
     - Kick left after 30 us, schematic
   * - tt
     - 6.2 dB
     - 0 dB
     - under 0.01%
     - 1.43%
   * - slow
     - 1.2 dB
     - 0 dB
     - under 0.01%
     - 0.80%
   * - fast
     - 0 dB
     - 0 dB
     - under 0.01%
     - 2.52%
   * - sf
     - 12.0 dB
     - 0 dB
     - under 0.01%
     - 1.33%
   * - fs
     - 3.3 dB
     - 0 dB
     - under 0.01%
     - 1.43%
   * - ss_cold
     - 0 dB
     - 0 dB
     - under 0.01%
     - 2.60%
   * - ff_hot
     - 0 dB
     - 0 dB
     - under 0.01%
     - 0.22%

The first cell's figures come from ``signoff run signoff/rx_filter.toml`` on the commit that added the bench, and those of the adopted cell from the same command on this commit. The first cell peaked near 140 kHz, where its bias node no longer followed and its common-mode gain had risen towards 4. With the thermometer tail the row holds at every corner and crossing.

An AC peak cannot tell a growing loop from its stable mirror, so benches/gm_cm_kick.sp kicks the same pair with 20 nA of common-mode current for 200 ns at node x and reads the common mode of x until 40 us. We ran it on the schematic of this commit with ``tclsh benches/standalone.tcl gm_cm_kick``. The kick peaks at 159 uV to 162 uV, never swings below its resting value by more than 0.002% of its peak, and has decayed to at most 2.6% of its peak after 30 us. The thermometer cell with the first inverters had decayed to at most 1.3%, since its common-mode gain was lower.

Crossings
^^^^^^^^^

Every cell row also runs in the sign-off at the two crossings of the plan, ss_cold (corner slow at -40 C) and ff_hot (corner fast at 85 C and 1.08 V), on the extracted netlist. The mismatch rows run there without samples. The figures below come from ``signoff run signoff/rx_filter.toml`` on this commit.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold
     - ff_hot
   * - gm_top, at least 57.5 uS
     - 87.3 uS
     - 117.4 uS
   * - gm_bottom, at most 43.5 uS
     - 9.3 uS
     - 13.6 uS
   * - gm_monotonic
     - 1
     - 1
   * - gm_step, at most 3%
     - 2.73%
     - 2.19%
   * - gm_gain, at least 40 dB
     - 56.2 dB
     - 39.1 dB
   * - gm_conductance, 0 to 1%
     - 0.18%
     - 1.19%
   * - gm_large, at most 1%
     - 1.88%
     - 0.12%
   * - gm_psrr without mismatch, at least 57 dB
     - 67.2 dB
     - 69.2 dB
   * - gm_powerup, common mode and current, at most 2%
     - under 0.001%
     - under 0.001%
   * - gm_cm_peaking, at most 3 dB
     - 0 dB
     - 0 dB

The extracted cell converges at every code at both crossings. ss_cold now holds its gain and conductance rows, which the thermometer cell missed with -0.33% of Gm. At ff_hot the load still cancels too little, because the output conductance itself spreads by about 0.96% of Gm between -40 C and 85 C (section Third pass). gm_large at ss_cold misses, and signoff/pending lists all three.

Second pass
~~~~~~~~~~~

The second review of the cell (design review, R10 and R11) asks for a compact tail, common-mode control that damps a gyrator pair to at most 3 dB of peaking at every corner and crossing, and a cell under 20,000 um2. We studied both on the schematic before drawing anything. The study generators are copies of cells/write_cells.tcl that we did not keep in the repository, and every figure below comes from schematic runs of gm_code.sp and gm_cm_loop.sp at the seven conditions of benches/standalone.tcl.

Compact tail
^^^^^^^^^^^^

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
^^^^^^^^^^^^^^^^

A stronger CM load is the other way to damp the pair. We scaled the load's widths by 2, 4 and 8 at constant length and retuned the cross-coupled ratio so that the net conductance at tt without mismatch stays near 0.45% of Gm. The mismatch samples use the kit's mismatch models with the seeds 1 to 30 of the sign-off, and on the unchanged cell at tt they reproduce the gm_conductance figures of ``signoff sim signoff/rx_filter.toml gm_conductance --schematic --samples 30 --corner tt`` digit for digit. The study ran on the schematic, so its figures differ from the extracted ones of section Normal operation, for example 0.04% to 0.36% against 0.11% to 0.33% at fast.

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

Thermometer tail
^^^^^^^^^^^^^^^^

Every earlier candidate selected one bank with the coarse bits, so a bank boundary compared devices of two different lengths and its step moved with the corner. The adopted tail adds the banks up as a thermometer (section Code), so a boundary only ever adds one segment and Gm rises across it at every corner. The banks may then differ in length, and we chose the units so that the four banks stay within a factor of 2.3 of each other in length.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Gate on the bias nodes
     - Devices
     - Layout
   * - Present, first cell
     - 14,092 um2
     - 248
     - 84,829 um2
   * - Pairs, drawn and not adopted
     - 3,461 um2
     - 264
     - 64,900 um2
   * - Thermometer, adopted
     - 1,018 um2
     - 484
     - 32,484 um2

We first drew every finger at 0.15 um, which would have halved the tail's length. On the schematic, Gm at the top code at slow fell to 57.0 uS and Gm at the bottom code at fast rose to 46.5 uS, both outside their rows, because the conductance per square of such narrow fingers spreads more between the corners. At 0.3 um both rows hold.

Three changes came out of the first runs of the thermometer tail.

- A first version put one switch per bank on the rail side. ngspice then lost the operating point at some codes of sf, fast and ss_cold, on islands of idle segments (section Code). Every segment now hangs from the rail behind one switch, and the enables are decoded in logic.
- Even so, some runs lost the operating point when ngspice started from all nodes at zero. Every bench now starts the outputs at mid-supply with a nodeset and, except the power-up bench, works to a relative tolerance of 1e-4. Going straight to gmin stepping instead cured some runs but lost others, and in the power-up bench it found the state without current.
- On the extracted cell with the first layout of this tail, one sample of the net output conductance at fast read -0.02% of Gm, under its row. Splitting the mismatch by device group on the schematic at fast over 30 samples gave a spread (one standard deviation) of 0.060% of Gm from the CM load, 0.011% from the inverters and 0.0004% from the tail. We tried three larger loads at the same W/L, all on the schematic, and kept none.

.. list-table:: Larger CM loads, schematic, net output conductance in % of Gm
   :header-rows: 1

   * - Load device
     - Spread at fast, 30 samples
     - Net conductance at fast and at slow
     - Result
   * - Width and length doubled
     - 0.036
     - -0.57 and 0.27, medians of 30 samples at ratio 1.42
     - fast and slow lie 0.84 apart, which leaves no room for the spread
   * - Width and length times 1.41
     - not run
     - -0.04 and 0.68 without mismatch at ratio 1.40
     - DC gain not positive at fast at ratios 1.40 and 1.44
   * - Two fingers of a series pair of unit devices
     - 0.034
     - 0.23 and 0.87 without mismatch at ratio 1.53
     - net conductance met, DC gain not positive at fast

In the last one the long stacked load cancels differently at DC and at 1 MHz, so the ratio that centres the conductance at 1 MHz leaves a negative conductance at DC at fast, which the gain row forbids. The load therefore stays as in the first cell, and the margin of the conductance row at fast depends on the samples drawn (section Normal operation).

The thermometer tail has more devices than the first cell, because every fine segment below a bank's unit is a series stack and the 20 segment enables take 140 logic devices. Its layout was still 1.6 times the area row, and the larger inverters of the third pass make it 2.0 times. Its tail fingers need about 3,400 um of gate length in rows at 0.3 um width, and the row builder's rings and routing channels take the rest of a pitch of about 6 um.

Third pass
~~~~~~~~~~

The third pass takes the rows that the thermometer cell still missed at the crossings and the supply-rejection row. The study figures come from the schematic unless a table says extracted, on copies of cells/write_cells.tcl with changed sizes that we did not keep in the repository. We ran ``tclsh benches/standalone.tcl BENCH CONDITION`` for the rows without mismatch and ``signoff sim signoff/rx_filter.toml gm_psrr --corner CORNER --schematic --samples 30`` for supply rejection, in each copy.

Output conductance over temperature
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The net output conductance is the output inverter's own conductance less the part of the CM load that the cross-coupled inverter cancels. With the cross-coupled inverter equal to the diode-connected one, the bench reads the output conductance alone. In the thermometer cell that is 1.62% of Gm at ss_cold and 2.61% at ff_hot, and it rises with temperature at every corner. The long CM load cancels the opposite way, 1.95% of Gm at ss_cold and 1.28% at ff_hot at the ratio of 1.42, because it runs in strong inversion while the inverters run near threshold. We made four attempts and one variant of the last.

.. list-table:: Net output conductance without mismatch, % of Gm, schematic
   :header-rows: 1

   * - Attempt
     - tt
     - fast
     - slow
     - ss_cold
     - ff_hot
     - Result
   * - 1. Thermometer cell, ratio 1.42, and the same at ratio 1.00
     - 0.59, 2.09
     - 0.21, 1.74
     - 0.86, 2.37
     - -0.33, 1.62
     - 1.33, 2.61
     - ss_cold needs a ratio of at most 1.35 and ff_hot one of at least 1.53, so no ratio meets both
   * - 2. Output inverter at twice its W and L, ratio 1.00
     - 1.61
     - 1.36
     - 1.86
     - 1.22
     - 2.67
     - Gm at the top code at slow fell to 41.0 uS, and the conductance at ff_hot did not fall
   * - 3. CM load at the output inverter's lengths and a twentieth of its W/L, ratio 1.32
     - 0.91
     - 0.62
     - 1.15
     - 0.43
     - 1.43
     - the load cancels 1.19% to 1.34% of Gm at every condition, so the spread is the inverter's own, 1.04%
   * - 4. As 3 with both inverters at twice their W and L, ratio 1.26
     - 0.60
     - 0.33
     - 0.84
     - 0.20
     - 1.17
     - ss_cold met and ff_hot 0.17% over, the basis of the adopted cell
   * - 4a. As 3 with both inverters at 1.41 times their W and L, ratio 1.42
     - 0.15
     - -0.11
     - 0.38
     - -0.29
     - 0.67
     - spread 0.96%, no better than attempt 4

Attempt 2 broke the match between the input inverter, which sets the bias, and the output inverter, so the output inverter carried less current at the same code. Scaling both inverters together keeps the code nearest 50 uS within one step of the thermometer cell at every condition.

The CM load of attempt 3 sees the same gate and source voltages as the output inverter and has its lengths, so its share of Gm follows the inverter over process and temperature. It then cancels a fixed share, and the temperature spread of the output conductance itself is what is left. Doubling the inverters' length lowered that spread only from 1.04% to 0.96%, which leaves about 0.02% at each end of the 1% window. With mismatch and extraction on top, ff_hot stays over the row. The extracted adopted cell reads 0.18% at ss_cold and 1.19% at ff_hot (section Crossings).

Supply rejection remedies
^^^^^^^^^^^^^^^^^^^^^^^^^

The thermometer cell's worst sample is set by the output inverter's mismatch (section Supply rejection). We tried three sizes of both inverters over the same 30 seeds, each with a CM load at its own inverter's lengths as in attempt 3 above. The figures are the worst sample on the schematic.

.. list-table:: Worst of 30 samples, schematic, dB
   :header-rows: 1

   * - Inverters
     - Input capacitance
     - tt
     - slow
     - fast
   * - Thermometer cell, first cell's inverters
     - 0.46 pF
     - 50.5
     - not run
     - not run
   * - W and L times 1.41
     - 0.89 pF
     - 51.9
     - not run
     - not run
   * - W and L times 2
     - 1.72 pF
     - 58.0
     - 56.7
     - 59.1
   * - As above with the nmos at W and L times 2.45
     - 2.07 pF
     - 59.7
     - 58.5
     - 60.9

The input capacitance is that of one input pin at code 64 and tt with the outputs held at mid-supply, from an AC analysis at 1 MHz. It falls on the filter nodes, which carry 10.7 pF per side at the smallest, and the tool must subtract it from the MIM values (Receive channel filter: architecture, section Gm-C realisation). With the adopted cell's 2.08 pF, a node that three cells read carries 6.2 pF of it. The 1.41 times step gains far less than the 3 dB that the area alone predicts, because the same seeds then draw other values for the devices, and 30 samples cannot resolve a step that small.

With the inverters at twice their W and L, the split by device group (``tclsh benches/psrr_groups.tcl 20`` on the copy) gives the output nmos 67.8 dB rms and the output pmos 73.2 dB, 6.5 dB and 7.2 dB better than before. The CM load, now smaller, gives 78.9 dB for its nmos and 81.6 dB for its pmos. The output nmos still leads.

The adopted cell takes the nmos of both inverters to 2.46 times their first W and L (49.2 / 4.92 um in fingers of 4.1 um), close to the last row above. The longer nmos also lowers the output conductance by about 0.2% of Gm, so we ran the extracted cell at three ratios of the cross-coupled load, each with ``signoff run signoff/rx_filter.toml``.

.. list-table:: Extracted cell, nmos at 2.46 times, worst of 30 samples
   :header-rows: 1

   * - Cross-coupled ratio
     - Supply rejection at tt, slow, fast
     - Net conductance, least at fast, greatest at slow
     - Result
   * - 1.26
     - 60.6, 59.6, 61.6 dB
     - -0.11%, 0.75%
     - conductance row lost at fast, and ss_cold at -0.05%
   * - 1.24
     - not kept, 55.6 dB at slow
     - not kept
     - three samples under 57 dB at slow
   * - 1.22, adopted
     - 58.1, 56.2, 60.6 dB
     - 0.15%, 0.93%
     - every conductance row holds at the corners and at ss_cold

A change of the ratio by 2% moves the worst sample at slow by up to 4 dB, far more than the mean. We read this as the worst of 30 samples being one draw near the edge of a wide spread, so that any change of the cell picks other samples, but we have not shown it. The row is a 30-sample bar, so the adopted cell still misses it at slow (signoff/pending).

Schematic against layout
^^^^^^^^^^^^^^^^^^^^^^^^

We ran the adopted cell's gm_psrr at tt on both netlists over the sign-off's 30 seeds with ``signoff sim signoff/rx_filter.toml gm_psrr --corner tt --schematic --samples 30`` and took the extracted figures from the sign-off run. Without mismatch we compare the crossings of the same run with ``signoff sim signoff/rx_filter.toml gm_psrr --corner tt --samples 0``, with and without ``--schematic``, which runs gm_psrr at tt at -40 C and at 85 C with 1.08 V.

.. list-table:: gm_psrr at tt, dB
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Worst of 30 samples
     - 59.7
     - 58.1
   * - rms over 30 samples
     - 65.9
     - 63.8
   * - Median of 30 samples
     - 68.3
     - 65.0
   * - Without mismatch, -40 C
     - 134.6
     - 65.8
   * - Without mismatch, 85 C and 1.08 V
     - 132.4
     - 68.3

Both effects are present. The same seed draws other values on the two netlists, since the worst schematic sample, number 18 at 59.7 dB, reads 68.4 dB on the extracted netlist, and the worst extracted one, number 25 at 58.1 dB, reads 61.0 dB on the schematic. The extracted cell also has a systematic imbalance of its own near 66 dB to 68 dB without mismatch, where the schematic is above 130 dB. Added in power to the schematic's rms it predicts 62.9 dB, near the 63.8 dB of the extracted cell, so the imbalance of the layout, not the draw, costs the 2.1 dB of rms. An imbalance shared by all cells adds linearly in the ladder and costs 22.4 dB there (Receive channel filter: architecture, section Supply rejection), which would leave the filter near 44 dB from this term alone. signoff/pending lists it, and we have not yet found which wiring of the layout causes it.


Large signal attempts
^^^^^^^^^^^^^^^^^^^^^

gm_large errs in two senses. At fast the chord Gm at 15 mV falls below the small-signal Gm, because at the low codes of fast the tail limits the current of each half. At slow and ss_cold it rises above it, because the inverters run near threshold there, where the current grows faster than linearly with the input. A change that moves one error tends to move the other the opposite way.

.. list-table:: Chord Gm at 15 mV against small signal, %
   :header-rows: 1

   * - Attempt
     - Netlist
     - tt
     - slow
     - fast
     - ss_cold
   * - Thermometer cell
     - extracted
     - 0.40
     - 0.68
     - 1.44
     - 1.48
   * - 1. Both inverters at twice their W and L
     - extracted
     - 0.29
     - 0.82
     - 1.36
     - 2.22
   * - 2. As 1 at 0.8 times the W/L
     - schematic
     - 0.15
     - 0.96
     - 1.18
     - 2.88
   * - 3. As 1 with 5 pF from each tail node to its rail
     - schematic
     - no figure
     - no figure
     - no figure
     - no figure

On the schematic, attempt 1 reads 1.26% at slow, 1.30% at fast and 3.35% at ss_cold, so attempt 2 gains 0.1 to 0.5 points over it. But attempt 2 lost the operating point at some codes of gm_code at fast, slow and ss_cold, rows that the cell meets now, so we did not adopt it. Attempt 3 was meant to hold the tail nodes during the 0.3 us window. Its capacitors were ideal elements of the study only, and every transient stopped with a time step too small at a tail node, so it gave no figure. The figures of the adopted cell are in section Normal operation.

We also saw that the inverters' finger width moves this row. With fingers of 10 um instead of 5 um at the same W and L, gm_large at slow rose from 1.26% to 2.02% on the schematic and to 1.47% on the extracted cell. The net output conductance at ff_hot rose from 1.17% to 1.66%, so the inverter fingers stay at 4.1 um (nmos) and 5 um (pmos).

Score over 300 samples
^^^^^^^^^^^^^^^^^^^^^^

Outside CI we ran ``signoff sim signoff/rx_filter.toml gm_psrr --corner tt --samples 300`` on the extracted adopted cell. The first cell's figures are those of the same command at the review that asked for this pass.

.. list-table:: gm_psrr at tt, extracted, 300 samples
   :header-rows: 1

   * - Figure
     - First cell
     - Adopted cell
   * - Worst sample
     - 48.3 dB
     - 54.6 dB
   * - 1st percentile, the third lowest sample
     - 48.8 dB
     - 55.5 dB
   * - Median
     - 60.5 dB
     - 65.7 dB
   * - Power mean of the supply current, as dB
     - 56.9 dB
     - 63.5 dB
   * - Samples under 57 dB
     - 103 of 300
     - 6 of 300

The first 30 samples are the sign-off's, whose worst is 58.1 dB. The cell gains 6.6 dB in its power mean, and with the ladder's 12.3 dB of node gain a cell at 63.5 dB rms leaves the filter near 51 dB rms from mismatch alone. The layout's systematic imbalance (section Schematic against layout) is not in that estimate.
