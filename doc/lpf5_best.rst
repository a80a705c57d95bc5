lpf5 at its best code
=====================

Design
------

lpf5 is the fifth-order elliptic Gm-C low-pass of the receive channel, written by ``bin/gmc netlist design/lpf5.tcl`` from the filter specification and the characterisation of gm_cell at tt (The gmc tool, section Filter netlist). It holds 11 gm_cell instances wired as the fully differential ladder, a grounded MIM pair of twice each node's capacitance per side to VSSA, less the cells' pin capacitance, and the floating pairs of C2 and C4. All 11 cells share one 7-bit code. The common-mode reference vcm is a diode-connected inverter with the sizes of the cell's CM load.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input, at the common mode of vcm
   * - outp, outn
     - out
     - differential output of node 5, nominally loaded by 1 pF per side
   * - coarse1, coarse0, fine4 to fine0
     - in
     - the code of every cell, coarse1 the most significant bit
   * - vcm
     - out
     - common-mode reference for the driver of the inputs
   * - vdda, vssa
     - supply
     - 1.2 V analog supply and its return

Bench best
----------

benches/best.sp is the filter with ideal tuning. Its inputs come from ideal sources around vcm, and each output carries 1 pF. The control script searches the code MSB first with benches/edge_search.inc. Each trial is an AC analysis from 10 kHz to 2 MHz, and a trial whose passband edge lies at or under 1.40 MHz keeps its bit. The highest such code and its upper neighbour, which is always one of the refused trials, are compared, and the nearer one is taken. The search takes seven trials, and eight where code 0 must be measured. A target under the edge at code 0 or over the edge at code 127 is an error, and so is a trial without a passband.

At the code found, the deck measures the response from 10 kHz to 20 MHz, the supply rejection at 1 MHz from a second AC analysis driven from VDDA, the supply power from the operating point of the first, and the output noise from 10 kHz to 1.4 MHz. These are the figures of the rows best_* in the sign-off. They have the locked limits of the binding rows, which the tuned bench of the real loop will take over in a later part.

Results
-------

.. list-table:: Rows best_* on the schematic, from ``signoff sim signoff/rx_filter.toml best --schematic`` on this commit, with the margin to the nearer limit
   :header-rows: 1

   * - Corner
     - Code
     - Edge (1.3 to 1.5 MHz)
     - Ripple (at most 1 dB)
     - Ripple margin (at most 0.7 dB)
     - Stopband (at least 50 dB)
     - Power (at most 3 mW)
     - Noise (stretch, at most 150 uV)
   * - tt
     - 61
     - 1.410 MHz, 90 kHz
     - 0.508 dB, 0.492 dB
     - 0.192 dB
     - 51.19 dB, 1.19 dB
     - 0.105 mW, 2.89 mW
     - 36.6 uV, 113.4 uV
   * - slow
     - 109
     - 1.397 MHz, 97 kHz
     - 0.622 dB, 0.378 dB
     - 0.078 dB
     - 50.88 dB, 0.88 dB
     - 0.119 mW, 2.88 mW
     - 39.1 uV, 110.9 uV
   * - fast
     - 2
     - 1.398 MHz, 98 kHz
     - 0.580 dB, 0.420 dB
     - 0.120 dB
     - 51.86 dB, 1.86 dB
     - 0.095 mW, 2.91 mW
     - 33.9 uV, 116.1 uV
   * - sf
     - 59
     - 1.398 MHz, 98 kHz
     - 0.480 dB, 0.520 dB
     - 0.220 dB
     - 51.13 dB, 1.13 dB
     - 0.105 mW, 2.90 mW
     - 36.8 uV, 113.2 uV
   * - fs
     - 61
     - 1.397 MHz, 97 kHz
     - 0.524 dB, 0.476 dB
     - 0.176 dB
     - 51.21 dB, 1.21 dB
     - 0.104 mW, 2.90 mW
     - 36.9 uV, 113.1 uV

Every row is met at every corner on the schematic, and so is the row best_ripple_margin of our own, which keeps 0.3 dB of the 1 dB row for tuning and mismatch (design review R18). The elements are now fitted against the measured cells (section Excess phase). They cut the ripple by 0.30 dB to 0.37 dB at every corner and cost 1.7 dB to 2.2 dB of stopband, which now has the least margin, 0.88 dB at slow. The code range covers the corners with little room. Fast needs code 2 and slow code 109 of 0 to 127.

Response at tt
--------------

.. image:: lpf5_response.png

``build/venv/bin/python doc/lpf5_study.py response`` ran benches/best.sp at tt with one ``wrdata`` line added after the response at the code found, and drew the figure. It found code 61, an edge of 1.410 MHz, 0.508 dB of ripple and 51.19 dB of stopband.

Excess phase
------------

With the elements predistorted only for the cells' output conductance, the ripple was 0.79 dB to 0.99 dB, 0.009 dB under the 1 dB row at slow. The cell's Gm lags by 1.6 to 2.3 degrees at the edge and is 4% to 16% higher below 30 kHz than at 1 MHz (gm_cell note, section Gm over frequency). The lag is the gate-drain capacitance of the output inverter, a capacitor from each input pin to the output pin of its half, and the low-frequency step is the self-bias loop.

The plan offers two remedies, and ``bin/gmc compensation design/lpf5.tcl`` compares them on the filter built from the measured cells of every corner (The gmc tool, section Excess phase).

- **Lead resistors** in series with every MIM, sized for the lag at the ripple edge at tt, about 3.7 ns. We wrote them into lpf5 and ran ``signoff sim signoff/rx_filter.toml best --schematic`` on a copy outside the repository. The passband sagged, so the search needed codes 87 at tt and 26 at fast, and the stopband fell to 21.6 dB to 28.7 dB. Slow ran out of codes.
- **Fitted elements.** The prototype is predistorted for a node loss of 2.971% in place of the 1.19% that the output conductance gives, the loss with the least ripple at its worst corner among those whose stopband, in the filter built from the measured cells, holds 51 dB at every corner. We read the extra loss as the real part of the cells' input admittance (section Input capacitance).

.. list-table:: The filter with the fitted elements, from the measured cells against the transistor-level bench best
   :header-rows: 1

   * - Corner
     - Ripple, measured cells
     - Ripple, best
     - Stopband, measured cells
     - Stopband, best
   * - tt
     - 0.565 dB
     - 0.508 dB
     - 51.34 dB
     - 51.19 dB
   * - slow
     - 0.701 dB
     - 0.622 dB
     - 51.64 dB
     - 50.88 dB
   * - fast
     - 0.642 dB
     - 0.580 dB
     - 51.41 dB
     - 51.86 dB
   * - sf
     - 0.558 dB
     - 0.480 dB
     - 51.34 dB
     - 51.13 dB
   * - fs
     - 0.604 dB
     - 0.524 dB
     - 51.42 dB
     - 51.21 dB

The measured cells take each cell at the code nearest 50 uS, where best retunes the code to the edge, and they read the ripple 0.06 dB to 0.08 dB high and the stopband up to 0.76 dB off. So the tool keeps 1 dB of stopband over the row, fit_stopband_db in design/lpf5.tcl.

.. image:: lpf5_compensation.png

``build/venv/bin/python doc/lpf5_study.py compensation`` ran benches/best.sp at tt with the committed lpf5 and with the design predistorted for the output conductance alone, which the tool's netlist step writes into build/study/compensation, and drew both responses.

.. list-table:: benches/best.sp at tt, from ``doc/lpf5_study.py compensation`` on this commit
   :header-rows: 1

   * - Filter
     - Code
     - Edge
     - Ripple
     - Stopband
     - Supply rejection
     - Power
     - Noise
   * - Without compensation
     - 63
     - 1.392 MHz
     - 0.849 dB
     - 52.98 dB
     - 110.7 dB
     - 0.108 mW
     - 36.9 uV
   * - Fitted elements
     - 61
     - 1.410 MHz
     - 0.508 dB
     - 51.19 dB
     - 111.4 dB
     - 0.105 mW
     - 36.6 uV

The fit flattens the passband near its upper end, where the design without compensation dipped to -7.02 dB at 0.46 MHz and rose to 0.24 dB over its gain at 10 kHz at 1.29 MHz. The fall from 10 kHz stays, 0.36 dB down to 0.37 MHz. It follows the low-frequency step of Gm, which the fitted loss does not undo, and the row gm_low_frequency_step bounds that step in the cell.

Supply rejection
----------------

Without mismatch the halves cancel and the filter rejects the supply by about 110 dB, so the row is set by mismatch alone. The sign-off run leaves the 30 samples at tt, slow and fast out, since each run searches its own code and takes 300 s to 450 s on one core, about 9 core-hours for all 90 (signoff/pending, lpf5:best_supply_rejection). Even at a held code a sample would cost about 31 s of one core, 11 s to expand the 685,000 lines of the deck and about 20 s for one operating point, in a run at tt outside the repository, so 90 samples need at least 46 core-minutes of the 120 that CI has on two cores. We ran the 30 samples at tt outside it with ``signoff sim signoff/rx_filter.toml best --corner tt --samples 30``, and the first 10 samples at slow and fast with ``--samples 10``. These ran on the netlist of commit 72ee832, before the fitted elements, and we have not run them again.

.. list-table:: Supply rejection at 1 MHz over mismatch samples, each at its own best code, at least 40 dB
   :header-rows: 1

   * - Corner
     - Samples
     - Codes
     - Least
     - Median
     - Greatest
     - Mean less 3 sigma
   * - tt
     - 30
     - 63 in all
     - 55.3 dB
     - 60.7 dB
     - 76.4 dB
     - 46.2 dB
   * - slow
     - 10
     - 111 and 112
     - 58.4 dB
     - 63.4 dB
     - 78.3 dB
     - not given for 10 samples
   * - fast
     - 8 of 10
     - 4
     - 57.5 dB
     - 62.3 dB
     - 82.5 dB
     - not given for 10 samples

At fast the operating point failed in samples 3 and 7, after gmin and source stepping, so the bench is not yet robust there, and those two samples give no figure. At slow, half the samples land on code 111 in place of 112, and those reach 1.01 dB to 1.06 dB of ripple, over the 1 dB limit, though the locked ripple row is judged without mismatch.

Every sample at tt holds the row, the worst by 15.3 dB. The spread is wide, with a sigma of 5.4 dB, and skewed upward, since the supply reaches the output as a sum over 11 cells whose terms partly cancel in some samples. The worst sample lies 2.8 dB under the worst cell sample at tt (gm_psrr, 58.1 dB).

To find which nodes dominate, ``build/venv/bin/python doc/lpf5_study.py cells`` widens the output NMOS of half a (XM4a) by 1% in one cell at a time and runs the filter at code 63 at tt. The same skew costs up to 20 dB more in one cell than in another.

.. list-table:: Supply rejection at 1 MHz with one cell skewed, tt, code 63, from the run of ``doc/lpf5_study.py cells`` at the commit that added this note
   :header-rows: 1

   * - Skewed cell
     - Node it drives
     - Supply rejection
   * - xl4_left_in
     - l4
     - 69.4 dB
   * - xl2_left_in
     - l2
     - 70.8 dB
   * - xl2_right_in
     - l2
     - 72.4 dB
   * - xl4_right_in
     - l4
     - 72.5 dB
   * - xl2_right_out
     - n3
     - 73.3 dB
   * - xl4_right_out
     - out
     - 74.4 dB
   * - xsource
     - n1
     - 79.1 dB
   * - xinput
     - n1
     - 81.2 dB
   * - xload
     - out
     - 83.7 dB
   * - xl2_left_out
     - n1
     - 85.1 dB
   * - xl4_left_out
     - n3
     - 89.7 dB
   * - none
     - none
     - 110.7 dB

The four cells that feed the internal nodes of the two simulated inductors, l2 and l4, dominate, and the two cells that feed node 1 and node 3 back from those nodes on the left matter least. We have not measured the swing of each node, so we do not yet know whether the gain from each node to the output explains the order.

Input capacitance
-----------------

The tool takes the input capacitance of gm_cell at 1 MHz, 2.75 pF per pin at tt, and takes it off each node's MIM. tests/netlist.test compares the characterisation with a second simulation, a transient with ramps of 2 us. The output conductance and capacitance agree within 0.2%, but the input capacitance reads 1.32 times the characterisation, and that case stays in as a listed miss (tests/misses). An AC sweep of the characterisation deck shows why.

.. list-table:: Input capacitance of gm_cell per pin at tt, code 64, from AC points of the characterisation deck
   :header-rows: 1

   * - Frequency
     - Capacitance
   * - 1 kHz
     - 5.71 pF
   * - 40 kHz
     - 4.69 pF
   * - 100 kHz
     - 3.45 pF
   * - 1 MHz
     - 2.75 pF

The self-bias node of each half follows the differential input with a gain of 28.7 below about 60 kHz and of 1.77 at 1 MHz, so the gate-drain capacitance of the input inverter appears multiplied at low frequency. The output conductance and capacitance move by under 0.07% from 1 kHz to 10 MHz. Across the passband a node therefore sees up to about twice the input capacitance that the tool assumed, with a loss that changes with frequency. The fit of the elements now judges the filter with the cell's measured two-port at every frequency, input admittance included (section Excess phase).

Run time
--------

In the two-core CI run of commit 186e5ce the five runs of best took 198 s to 446 s of one core, 331 s on average, with the whole machine busy. Of the 30 samples at tt, run four at once, 27 took 292 s to 446 s. The first three took about 900 s, while eight other runs shared the cores. Each of the seven or eight trials of the search and the three measuring analyses needs an operating point of the 19,000 equations from gmin stepping, about 400 Newton iterations each. The budget of the tuned bench is 20 s a run (design review, R3), so the tuned bench cannot search on the filter itself.

The bench now lowers gmin by a factor of 1.5 a step in place of 2.5. With 2.5 the operating point of fs at code 56, which the search of the fitted filter visits after codes 64, 32 and 48, failed through gmin stepping, true gmin stepping and source stepping, and the transient operating point had not converged after 20 minutes. The same point converged alone with 2.5, and after those three codes with factors of 1.5, 4 and 10, with the first Newton pass and with KLU. With 1.5 the five runs of ``signoff sim signoff/rx_filter.toml best --schematic`` on this commit took 188 s to 303 s of one core, run five at once beside other work, and gave the figures of the runs with 2.5 to the digit at tt, slow, fast and sf.

KLU took about a third of the time, 165 s a run at tt, and gave the same figures to five digits, but it lost the operating point of three samples in 30 at tt with gmin steps of 2.5, and of one with steps of 10, where the sparse solver found all three. The bench keeps the sparse solver.

Open items
----------

- The layout of lpf5, after which its rows are judged on the extracted netlist.
- Supply rejection over 30 samples at tt, slow and fast on the fitted filter, the samples in the sign-off run, and the operating point of two samples in ten at fast.
- The stopband margin of 0.88 dB at slow, which the extracted layout must keep.
- The code range, with fast at code 2.
- Common-mode stability of the whole ladder, the output load range and the tuned bench (signoff/pending).
