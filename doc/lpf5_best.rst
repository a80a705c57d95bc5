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

.. list-table:: Rows best_* on the schematic, from the two-core CI run of commit 186e5ce, with the margin to the nearer limit
   :header-rows: 1

   * - Corner
     - Code
     - Edge (1.3 to 1.5 MHz)
     - Ripple (at most 1 dB)
     - Stopband (at least 50 dB)
     - Power (at most 3 mW)
     - Noise (stretch, at most 150 uV)
   * - tt
     - 63
     - 1.392 MHz, 92 kHz
     - 0.849 dB, 0.151 dB
     - 52.98 dB, 2.98 dB
     - 0.108 mW, 2.89 mW
     - 36.9 uV, 113.1 uV
   * - slow
     - 112
     - 1.415 MHz, 85 kHz
     - 0.991 dB, 0.009 dB
     - 53.03 dB, 3.03 dB
     - 0.127 mW, 2.87 mW
     - 38.6 uV, 111.4 uV
   * - fast
     - 4
     - 1.396 MHz, 96 kHz
     - 0.940 dB, 0.060 dB
     - 53.53 dB, 3.53 dB
     - 0.098 mW, 2.90 mW
     - 33.7 uV, 116.3 uV
   * - sf
     - 62
     - 1.398 MHz, 98 kHz
     - 0.789 dB, 0.211 dB
     - 52.92 dB, 2.92 dB
     - 0.109 mW, 2.89 mW
     - 36.7 uV, 113.3 uV
   * - fs
     - 64
     - 1.411 MHz, 89 kHz
     - 0.826 dB, 0.174 dB
     - 53.05 dB, 3.05 dB
     - 0.110 mW, 2.89 mW
     - 36.5 uV, 113.5 uV

Every row is met at every corner on the schematic. The code range covers the corners with little room: fast needs code 4 and slow code 112 of 0 to 127. The ripple is the tightest row, with 0.009 dB of margin at slow. The ladder is designed for 0.5 dB, and the cells add the rest. We have not split the excess between its causes yet. Its shape at tt has two parts.

- From 10 kHz to 0.5 MHz the gain falls by 0.6 dB. The cell's self-bias loop raises its Gm at low frequency (design review, change C1), which would give this shape.
- Near the edge the response peaks 0.3 dB over its value at 10 kHz, which the excess phase of the cells at 1.3 MHz would give.

The row best_passband_ripple runs from 10 kHz, so it holds the low-frequency Gm of the filter to the limit, and signoff/pending no longer lists that effect apart.

Response at tt
--------------

.. image:: lpf5_response.png

``build/venv/bin/python doc/lpf5_study.py response`` ran benches/best.sp at tt with one ``wrdata`` line added after the response at the code found, and drew the figure. It found code 63, an edge of 1.392 MHz, 0.849 dB of ripple and 52.98 dB of stopband.

Supply rejection
----------------

Without mismatch the halves cancel and the filter rejects the supply by about 110 dB, so the row is set by mismatch alone. The sign-off run leaves the 30 samples at tt, slow and fast out, since each run searches its own code and takes 300 s to 450 s on one core, about 9 core-hours for all 90 (signoff/pending, lpf5:best_supply_rejection). We ran the 30 samples at tt outside it with ``signoff sim signoff/rx_filter.toml best --corner tt --samples 30``, and the first 10 samples at slow and fast with ``--samples 10``.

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

The self-bias node of each half follows the differential input with a gain of 28.7 below about 60 kHz and of 1.77 at 1 MHz, so the gate-drain capacitance of the input inverter appears multiplied at low frequency. The output conductance and capacitance move by under 0.07% from 1 kHz to 10 MHz. Across the passband a node therefore sees up to about twice the input capacitance that the tool assumed, with a loss that changes with frequency. This may be part of the droop of the passband from 10 kHz to 0.5 MHz. We have not yet run the filter with the input capacitance taken at another frequency.

Run time
--------

In the two-core CI run of commit 186e5ce the five runs of best took 198 s to 446 s of one core, 331 s on average, with the whole machine busy. Of the 30 samples at tt, run four at once, 27 took 292 s to 446 s. The first three took about 900 s, while eight other runs shared the cores. Each of the seven or eight trials of the search and the three measuring analyses needs an operating point of the 19,000 equations from gmin stepping, about 400 Newton iterations each. The budget of the tuned bench is 20 s a run (design review, R3), so the tuned bench cannot search on the filter itself.

KLU took about a third of the time, 165 s a run at tt, and gave the same figures to five digits, but it lost the operating point of three samples in 30 at tt with gmin steps of 2.5, and of one with steps of 10, where the sparse solver found all three. The bench keeps the sparse solver.

Open items
----------

- The layout of lpf5, after which its rows are judged on the extracted netlist.
- Supply rejection over 30 samples at slow and fast, the samples in the sign-off run, and the operating point of two samples in ten at fast.
- The ripple of half the samples at slow, over 1 dB at code 111.
- Common-mode stability of the whole ladder, the output load range and the tuned bench (signoff/pending).
