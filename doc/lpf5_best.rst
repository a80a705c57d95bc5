lpf5 at its best code
=====================

Design
------

lpf5 is the fifth-order elliptic Gm-C low-pass of the receive channel, written by ``bin/gmc netlist design/lpf5.tcl`` from the filter specification and the characterisation of gm_cell at every corner (The gmc tool, section Filter netlist). It holds 11 gm_cell instances wired as the fully differential ladder, a grounded MIM pair of twice each node's capacitance per side to VSSA, less the cells' pin capacitance, and the floating pairs of C2 and C4. Each MIM has a lead resistor in series (section Excess phase). All cells take their current from one line, vtune_n, which tune_dac sets from the 8-bit code outside the filter (Receive channel filter: architecture, section Tuning DAC). The common-mode reference vcm is a twelfth gm_cell with its four pins tied, so it sits at the cells' own common mode.

Of the cells that drive one node, every second one in ladder order has both its input pair and its output pair swapped. Such a cell carries the same signal, but the differential current that a change of VDDA drives through its halves enters the node with the opposite sign, so the shared supply terms of two cells on one node cancel. xsource, xl2_right_in, xl4_left_out, xl4_right_in and xload are swapped. Node n1 has three cells, so one cell's term stays there.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input around vcm, with no differential DC (AC-coupled or offset-cancelled ahead of lpf5)
   * - outp, outn
     - out
     - differential output of node 5, nominally loaded by 1 pF per side
   * - vtune_n
     - in
     - tuning line of every cell, from tune_dac
   * - vcm
     - out
     - common-mode reference for the driver of the inputs, a high-impedance node that drives gates only and no DC load
   * - vdda, vssa
     - supply
     - 1.2 V analog supply and its return

The rows are small-signal figures. A differential DC at the input, or a driver common mode away from vcm, moves the common mode of the ladder's nodes, which detunes the response and lowers the supply rejection.

Bench best
----------

benches/best.sp is the filter with ideal tuning. tune_dac drives the line from ideal code sources, the inputs come from ideal sources around vcm, and each output carries 1 pF. The control script searches the code MSB first with benches/edge_search.inc. Each trial is an AC analysis from 10 kHz to 2 MHz, and a trial whose passband edge lies at or under 1.40 MHz keeps its bit. The highest such code and its upper neighbour, which is always one of the refused trials, are compared, and the nearer one is taken. The search takes eight trials, and nine where code 0 must be measured. A target under the edge at code 0 or over the edge at code 255 is an error, and so is a trial without a passband.

At the code found, the deck measures the response from 10 kHz to 20 MHz, the supply rejection at 1 MHz from a second AC analysis driven from VDDA, the supply power of the filter and tune_dac from the operating point of the first, and the output noise from 10 kHz to 1.4 MHz. These are the figures of the rows best_* in the sign-off.

benches/lpf5_powerup.sp holds the code at 128, the first trial of the tuning loop, with the code bits ramped with VDDA. It checks the common mode of every ladder node, the outputs and vcm and the supply current after ramps of 1 us and 100 us against the operating point.

Plain Newton iteration from zero fails on the filter, so both benches go straight to gmin stepping. With the lean cell the default gmin steps converge at every corner, at every code that the search visits and in every mismatch sample below, so the benches no longer set gminfactor, and the characterisation deck no longer sets gminfactor or node sets. We ran the search at all five corners with plain Newton iteration first, with the default gmin steps and with the old steps of 1.5, on an earlier version of the lean cell, and all three found the same codes and figures.

Results
-------

.. list-table:: Rows best_* on the schematic, since lpf5 is not drawn, from the sign-off in the two-core CI run of commit 5dceffa
   :header-rows: 1

   * - Corner
     - Code
     - Edge (1.3 to 1.5 MHz)
     - Ripple (at most 1 dB, margin row 0.7 dB)
     - Stopband (at least 50 dB)
     - Power (at most 3 mW)
     - Noise (stretch, at most 150 uV)
     - Supply rejection without mismatch
   * - tt
     - 121
     - 1.404 MHz
     - 0.311 dB
     - 52.11 dB
     - 0.155 mW
     - 36.8 uV
     - 123.4 dB
   * - slow
     - 192
     - 1.402 MHz
     - 0.314 dB
     - 51.47 dB
     - 0.182 mW
     - 38.6 uV
     - 123.0 dB
   * - fast
     - 49
     - 1.402 MHz
     - 0.534 dB
     - 53.11 dB
     - 0.121 mW
     - 34.0 uV
     - 123.8 dB
   * - sf
     - 122
     - 1.402 MHz
     - 0.318 dB
     - 52.10 dB
     - 0.155 mW
     - 36.9 uV
     - 120.8 dB
   * - fs
     - 120
     - 1.402 MHz
     - 0.307 dB
     - 52.11 dB
     - 0.154 mW
     - 36.9 uV
     - 125.8 dB
   * - ss_cold
     - 186
     - 1.404 MHz
     - 0.409 dB
     - 50.85 dB
     - 0.112 mW
     - 31.2 uV
     - 127.0 dB
   * - ff_hot
     - 90
     - 1.401 MHz
     - 0.550 dB
     - 53.92 dB
     - 0.158 mW
     - 41.4 uV
     - 119.0 dB

Every row is met at every corner and at both crossings, ss_cold (corner slow at -40 C) and ff_hot (corner fast at 85 C and 1.08 V), and so is the margin row of 0.7 dB. The stopband has the least margin, 0.85 dB at ss_cold, and the ripple keeps 0.15 dB of the margin row at ff_hot. The codes run from 49 at fast to 192 at slow, so the range keeps 49 codes at the bottom and 63 at the top. On the schematic cells the alternation raises the supply rejection without mismatch by 8 to 12 dB at tt, slow and fast (section Supply rejection).

.. list-table:: Rows lpf5_powerup_*, from the sign-off in the two-core CI run of commit 5dceffa, at most 2%
   :header-rows: 1

   * - Corner
     - Common mode after the ramps
     - Supply current after the ramps
   * - tt
     - 0.00004%
     - 0.0005%
   * - slow
     - 0.00006%
     - 0.0002%
   * - fast
     - 0.00017%
     - 0.0030%
   * - sf
     - 0.00006%
     - 0.0002%
   * - fs
     - 0.00017%
     - 0.0017%
   * - ss_cold
     - 0.00005%
     - 0.0009%
   * - ff_hot
     - 0.00006%
     - 0.0001%

Every node returns to the operating point after both ramps at every corner and crossing.

Response at tt
--------------

.. image:: lpf5_response.png

``build/venv/bin/python doc/lpf5_study.py response`` ran benches/best.sp at tt with one ``wrdata`` line added after the response at the code found, and drew the figure. It found code 121, an edge of 1.404 MHz, 0.311 dB of ripple and 52.11 dB of stopband, with a passband gain of -6.31 dB.

Excess phase
------------

The lean cell keeps a self-bias doublet inside the passband. Its Gm is 4.4% to 8.8% higher at 1 kHz than at 1 MHz, with most of the step between 30 kHz and 300 kHz, and it lags by 2.6 to 3.0 degrees at the ripple edge. The input admittance gains a real part of about 0.4 uS per cell above 300 kHz, so a node with two cell inputs loses about 1.5% of Gm more than its outputs say.

.. list-table:: gm_cell at the code nearest 50 uS, from ``bin/gmc characterise CORNER`` on this commit
   :header-rows: 1

   * - Corner
     - Code
     - Gm at 1 MHz
     - Gm at 1 kHz over Gm at 1 MHz
     - Lag at 1.382 MHz
     - Node loss from the outputs
     - Input capacitance per pin at 1 MHz
     - Real part of the input admittance at 1.3 MHz
   * - tt
     - 132
     - 50.12 uS
     - +6.4%
     - 2.77 degrees
     - 1.25%
     - 3.62 pF
     - 0.39 uS
   * - slow
     - 179
     - 50.08 uS
     - +8.8%
     - 2.97 degrees
     - 1.64%
     - 3.74 pF
     - 0.34 uS
   * - fast
     - 80
     - 49.98 uS
     - +4.4%
     - 2.61 degrees
     - 0.73%
     - 3.54 pF
     - 0.44 uS
   * - sf
     - 132
     - 49.91 uS
     - +5.7%
     - 2.74 degrees
     - 1.25%
     - 3.62 pF
     - 0.38 uS
   * - fs
     - 131
     - 49.95 uS
     - +7.0%
     - 2.79 degrees
     - 1.26%
     - 3.62 pF
     - 0.39 uS

The characterisation drives its two cells through tune_dac at the code nearest 50 uS. Ten more cells on the line, for the twelve of the filter, moved no figure and no point of the two-port by more than 0.01% at tt in a run outside the repository, so the deck leaves them out.

Neither remedy of the first cell works alone. Elements fitted for more loss cannot take up a lag of this size before the stopband falls, and lead resistors for the whole lag over-correct it, as they did for the first cell (The gmc tool, section Excess phase), since the lag is not a delay that loads neither node. So the fit now takes lead resistors for a share of the lag, from none to all of it in eighths, beside each fitted loss, and keeps the design with the least ripple at its worst corner whose stopband holds fit_stopband_db. ``bin/gmc compensation design/lpf5.tcl`` gives the figures below, each the worst of the five corners.

.. list-table:: The filter built from the measured cells, at the worst corner, from ``bin/gmc compensation design/lpf5.tcl`` on this commit
   :header-rows: 1

   * - Remedy
     - Ripple
     - Stopband
   * - None, predistorted for 1.25% of loss
     - 2.753 dB
     - 54.03 dB
   * - Lead resistors for 5.53 ns
     - 0.914 dB
     - 29.72 dB
   * - Elements predistorted for 2.781% of loss, with lead resistors for 0.625 of the lag, 3.456 ns
     - 0.379 dB
     - 52.12 dB

The fitted design holds the stopband 2 dB over the row, fit_stopband_db in design/lpf5.tcl, since best reads the stopband at slow 0.66 dB under the worst corner of the measured cells. A floor of 51 dB gave 2.898% of loss and the same share, and best then kept only 0.55 dB of stopband at slow, in a run outside the repository.

.. image:: lpf5_compensation.png

``build/venv/bin/python doc/lpf5_study.py compensation`` ran benches/best.sp at tt with the committed lpf5 and with the design predistorted for the output conductance alone, which the tool's netlist step writes into build/study/compensation, and drew both responses. Without compensation the passband falls by 0.45 dB from 10 kHz to 420 kHz and then peaks 2.08 dB over its level at 10 kHz at 1.29 MHz. The committed filter keeps only a fall of 0.31 dB from 10 kHz to 430 kHz, which follows the step of Gm.

We checked each remedy with benches/best.sp at every corner, in runs outside the repository on copies of lpf5 written by the tool, on the cell of commit 3f5ef70, whose nmos inverters had 9 fingers of 4.75 um where the drawn cell has 8 of 5.34 um. That cell had 1.18% of node loss where the present one has 1.25%, and the tool then fitted 2.774% of loss with the same share of the lag.

.. list-table:: benches/best.sp on trial filters, each at its own code, ripple and stopband
   :header-rows: 1

   * - Filter
     - tt
     - slow
     - fast
     - sf
     - fs
   * - No remedy, 1.18% of loss
     - 2.602 dB, 54.05 dB
     - 2.716 dB, 53.85 dB
     - 2.618 dB, 54.55 dB
     - 2.526 dB, 54.03 dB
     - 2.590 dB, 54.08 dB
   * - 2.774% of loss without lead resistors
     - 2.061 dB, 52.58 dB
     - 2.126 dB, 52.14 dB
     - 2.112 dB, 53.28 dB
     - 2.042 dB, 52.56 dB
     - 2.085 dB, 52.59 dB
   * - Lead resistors for the whole lag
     - 0.774 dB, 29.69 dB
     - out of codes
     - 0.838 dB, 53.37 dB
     - 0.780 dB, 29.23 dB
     - 0.776 dB, 30.32 dB
   * - As committed
     - 0.307 dB, 52.01 dB
     - 0.293 dB, 51.37 dB
     - 0.559 dB, 53.05 dB
     - 0.314 dB, 52.00 dB
     - 0.302 dB, 52.01 dB
   * - As committed, vcm from a diode-connected inverter on the rails
     - 1.060 dB, 50.15 dB
     - 0.349 dB, 50.62 dB
     - 0.735 dB, 42.18 dB
     - 0.776 dB, 50.68 dB
     - 1.250 dB, 49.80 dB

Common-mode reference
---------------------

vcm was a diode-connected inverter with the sizes of the CM load, supplied from the rails. With the lean cell it sits 0.24 V to 0.48 V under the cells' common mode, at 0.44 V against 0.80 V at tt. Each cell inverts its input common mode, so that offset spread along the ladder, with node 1 at 0.65 V and the output at 0.80 V at tt, and each cell then had its own Gm and input admittance. A cell whose inputs sit 0.1 V under its outputs has 15% less Gm and no step, within 0.9% from 1 kHz to 1.26 MHz, in a run of the characterisation deck at tt outside the repository. So the filter no longer matched the measured-cell model, which takes every cell at its own level, and the committed design loses up to 10.9 dB of stopband with that reference, at fast (last row above).

The architecture takes vcm from a CM-load inverter supplied by the tail nodes of a cell at the same code (Receive channel filter: architecture, section Transconductor). A gm_cell with its four pins tied holds its CM-load inverters diode-connected on its own tails at the same code, so lpf5 now uses one. Every node then sits at the reference's level, 0.800 V at tt, 0.641 V at slow, 0.959 V at fast, 0.826 V at sf and 0.776 V at fs, and the input cell works like the others, which also restores the passband gain to -6.31 dB. The reference cell adds about 4% to the power at tt.

Supply rejection
----------------

Without mismatch the filter's supply rejection comes from the imbalance that the two halves of each cell share. On the schematic cell that imbalance is nearly nil, but the extracted cell carries the unequal wiring of its layout. ``build/venv/bin/python doc/lpf5_study.py supply`` runs lpf5 and tune_dac at the best code of each corner, with the schematic cells and with the extracted and merged gm_cell and tune_dac of build/merged in their place, each with and without the alternation. The table holds its output on this commit.

.. list-table:: Supply rejection at 1 MHz without mismatch, from ``doc/lpf5_study.py supply``
   :header-rows: 1

   * - Corner
     - Code
     - Cells
     - Plain
     - Alternated
   * - tt
     - 121
     - schematic
     - 113.1 dB
     - 123.4 dB
   * - tt
     - 121
     - extracted
     - 37.4 dB
     - 51.2 dB
   * - slow
     - 192
     - schematic
     - 114.7 dB
     - 123.1 dB
   * - slow
     - 192
     - extracted
     - 38.1 dB
     - 52.0 dB
   * - fast
     - 49
     - schematic
     - 111.7 dB
     - 123.6 dB
   * - fast
     - 49
     - extracted
     - 36.5 dB
     - 50.4 dB

With the extracted cells the plain filter would miss the 40 dB of the supply_rejection row before any mismatch. The alternation gains 13.8 to 13.9 dB there and leaves 50.4 dB at fast. The same script with the schematic gm_cell and the extracted tune_dac gives 123.0 dB to 123.8 dB alternated, so the term is the cell's and not the DAC's.

That is far below what the cell's own row predicts. gm_psrr_balance reads 91.4 dB or more on the extracted cell (gm_cell, the unit transconductor), and eleven such cells were expected to leave about 70 dB. ``build/venv/bin/python doc/lpf5_study.py placed`` puts the extracted cell into one instance at a time, with the schematic cell in the others, at tt and code 121 with the alternation.

.. list-table:: Supply rejection at 1 MHz at tt with one extracted cell, from ``doc/lpf5_study.py placed``
   :header-rows: 1

   * - Extracted instance
     - Node it drives
     - Supply rejection
   * - xl2_right_in
     - l2
     - 48.3 dB
   * - xl2_left_out
     - n1
     - 50.6 dB
   * - xl4_right_in
     - l4
     - 52.2 dB
   * - xl4_left_out
     - n3
     - 52.4 dB
   * - xl4_left_in
     - l4
     - 53.2 dB
   * - xload
     - out
     - 53.4 dB
   * - xsource
     - n1
     - 55.3 dB
   * - xl2_right_out
     - n3
     - 55.7 dB
   * - xl2_left_in
     - l2
     - 56.4 dB
   * - xl4_right_out
     - out
     - 58.8 dB
   * - xinput
     - n1
     - 63.4 dB
   * - xreference
     - vcm
     - 123.4 dB

One extracted cell alone limits the filter to 48.3 dB, so the whole filter at 51.2 dB already profits from cancellation between its cells. The bench of gm_psrr_balance shorts the cell's outputs together and drives its inputs from ideal sources that follow the output common mode. We ran its deck from the sign-off's run at tt by hand with two AC analyses added at the code found, 132, and it read 1.19 nA per volt of VDDA through the short and 3.8 nA per volt between the currents into the two inputs, against 50.1 uA per volt of input. In the ladder the cell sees the impedance of its nodes on both pairs instead, and the term it then sets is 29 to 44 dB larger. Two more probes of the same deck by hand point at the inputs. With 20 kohm across the outputs in place of the short, VDDA moved them apart by 24 uV per volt. With the outputs shorted and 20 kohm in series with each input, it moved the inputs apart by 161 uV per volt, seven times as much. The extracted cell thus injects an unequal current from VDDA into its own input pins, which the ideal sources of the bench absorb, so the cell's row does not hold the term that matters in the filter (Open items).

The row best_supply_rejection measures the filter at 1 MHz over 30 mismatch samples at tt, slow and fast. The sign-off runs benches/lpf5_supply.tcl once for each sample. It strips the mismatch libraries from the sign-off's header and runs benches/lpf5_supply.sp without mismatch and with a code under 0, which makes the deck search the code whose edge lies nearest 1.40 MHz. The first sample of a corner to finish leaves that code beside the samples' folders, and the others read it there. The command then runs the same deck with the sample's header at the held code, with two AC analyses at 1 MHz, from the input and from VDDA. lpf5 has no layout yet, so the sign-off builds it from the schematic gm_cell, and the row stays listed in signoff/pending.

.. list-table:: Supply rejection at 1 MHz over 30 mismatch samples at the held code, schematic cells, at least 40 dB, from the sign-off in the two-core CI run of commit 5dceffa
   :header-rows: 1

   * - Corner
     - Held code
     - Least
     - Median
     - Greatest
     - Mean less 3 sigma
   * - tt
     - 121
     - 49.9 dB
     - 56.5 dB
     - 69.3 dB
     - 43.8 dB
   * - slow
     - 192
     - 48.8 dB
     - 56.8 dB
     - 70.7 dB
     - 42.0 dB
   * - fast
     - 49
     - 47.9 dB
     - 53.3 dB
     - 65.5 dB
     - 40.7 dB

Every sample holds the row, the worst by 7.9 dB at fast. tests/supply.test compares the figure of one sample at tt with a transient of the same sample, a tone of 20 mV at 1 MHz on VDDA read over five whole periods after 10 us, within 1 dB. Once lpf5 is laid out, the nominal 50 dB of the extracted cells and the mismatch add, and the margin shrinks.

To find which nodes dominate, ``build/venv/bin/python doc/lpf5_study.py cells`` widens the output NMOS of half a (XM4a) by 1% in one cell at a time and runs the filter at code 121 at tt.

.. list-table:: Supply rejection at 1 MHz with one cell skewed, tt, code 121, from ``doc/lpf5_study.py cells`` on this commit
   :header-rows: 1

   * - Skewed cell
     - Node it drives
     - Supply rejection
   * - xl4_left_in
     - l4
     - 61.0 dB
   * - xl2_right_in
     - l2
     - 62.2 dB
   * - xl2_right_out
     - n3
     - 63.0 dB
   * - xl2_left_in
     - l2
     - 63.0 dB
   * - xl4_right_in
     - l4
     - 63.2 dB
   * - xl2_left_out
     - n1
     - 63.2 dB
   * - xl4_right_out
     - out
     - 64.3 dB
   * - xl4_left_out
     - n3
     - 65.3 dB
   * - xsource
     - n1
     - 65.4 dB
   * - xinput
     - n1
     - 65.8 dB
   * - xload
     - out
     - 68.0 dB
   * - none
     - none
     - 113.1 dB

The cells that feed the internal nodes of the two simulated inductors, l2 and l4, still lead, but the spread between cells has shrunk from the first cell's 20 dB to 7.0 dB.

Input capacitance
-----------------

The tool takes the input capacitance of gm_cell at 1 MHz, 3.62 pF per pin at tt, and takes it off each node's MIM. The doublet makes it fall with frequency, as the differential two-port of the characterisation at tt shows.

.. list-table:: Input of gm_cell per pin at tt, code 132, from ``bin/gmc characterise tt`` on this commit
   :header-rows: 1

   * - Frequency
     - Capacitance
     - Real part of the differential input admittance
   * - 5 kHz
     - 5.35 pF
     - 0.003 uS
   * - 100 kHz
     - 4.19 pF
     - 0.260 uS
   * - 300 kHz
     - 3.71 pF
     - 0.367 uS
   * - 1 MHz
     - 3.62 pF
     - 0.386 uS
   * - 10 MHz
     - 3.62 pF
     - 0.388 uS

tests/netlist.test compares the characterisation with a transient with ramps of 2 us. The output conductance and capacitance agree within 0.1%, and the input capacitance reads 1.17 times the characterisation, nearer its value at low frequency, so that case stays in as a listed miss. The ramps now take Gear steps. With trapezoidal steps the lean cell rang at the ideal sources, from rail to rail on the input ramp and by nanoamps on the output ramp, where the readings are of that size.

Run time
--------

benches/lpf5_op.sp holds lpf5 and tune_dac at code 121, the best code of tt, and runs the analyses of the plan's budget of 5 s, an operating point, AC analyses from the input and from VDDA from 10 kHz to 20 MHz at 20 points a decade, and the output noise to 1.4 MHz. Run three times in ngspice on one core with one thread, from a folder beside cells/ with the kit's start-up file beside the deck, while the test suite ran on two other cores, the whole deck took 4.6 s, 5.2 s and 4.6 s of user time against the 5 s of the plan, the operating point about 0.7 s of it and the noise analysis most of the rest. The run gave vcm at 0.801 V, the line at 0.199 V, 129 uA from VDDA as in best at tt, and, with the filter before the alternation, 113 dB between the gain from the input and that from VDDA at 1 MHz. The first cell took 20.7 s for its operating point alone. The README, section CI time, gives the core-seconds of best, lpf5_powerup and lpf5_supply in the CI run. ``bin/gmc compensation design/lpf5.tcl`` and ``bin/gmc netlist design/lpf5.tcl`` each take about three minutes, nearly all of it in the fit, which judges nine shares of the lag.

Open items
----------

- The layout of lpf5, after which its rows are judged on the extracted netlist.
- The stopband margin of 0.85 dB at ss_cold, which the extracted layout must keep.
- The supply rejection of the filter with the extracted cells, 50.4 dB at fast before mismatch against the 40 dB of the row with mismatch added, and the unequal supply current into the extracted cell's input pins, which costs the ladder 29 to 44 dB more than the cell's own row gm_psrr_balance shows and which that row's bench does not measure.
- Common-mode stability of the whole ladder, the output load range and the tuned bench (signoff/pending).
