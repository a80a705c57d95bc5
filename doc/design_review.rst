Design review findings
======================

We keep one row for each finding of the review of the plan (Design review of the channel filter plan). Each row says what fails, how badly, what the plan now does about it, and which test or run in this repository shows that the fix holds. A row that belongs to a block we have not built yet names that block as a later part.

The gm_cell rows come from the cell benches that the sign-off run measures at every corner. These are gm_code, gm_gain, gm_conductance, gm_large, gm_psrr and gm_powerup.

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
     - gm_large in the sign-off run, with Gm at 15 mV within 1% of the small-signal Gm at every corner. Later part: tuner, for the comparator offset over mismatch.
   * - R3
     - Six transients of the whole extracted macro in every run, over 270 runs, take far longer than CI allows.
     - critical
     - The tuned bench searches on the extracted tuner alone, then runs .op, .ac and .noise on the macro at the code it found. Only supply_rejection and passband_edge run over mismatch, and they share their runs. Each run stays under 20 s.
     - CI prints its wall time. Later part: rx_filter, for a timed run of tuned on the extracted macro.
   * - R4
     - Node loss is left out of the budget. A 4% loss per node moves the tuned edge to 1.285 MHz with 1.03 dB of ripple, and a large k makes the replica over-tune by several times the loss.
     - critical
     - Cell DC gain at least 40 dB, net output conductance between 0 and 1% of Gm over mismatch, k between 1.5 and 3, and a prototype predistorted for the measured loss.
     - gm_gain and gm_conductance in the sign-off run. Later part: gmc tool, for a ladder test in which a lossy Gm-C netlist lands on the lossless response.
   * - R5
     - A CM load whose tails follow the bias node has a second, low-current DC state that a supply ramp from 0 V reaches at tt. Benches that start from .op never see it.
     - major
     - The CM-load inverters take their supply from the tail nodes of their own cell. A power-up bench ramps VDDA from 0 V, and tuning starts after the settling time it gives.
     - gm_powerup in the sign-off run, for the cell at every corner. Later part: lpf5, for the filter.
   * - R6
     - The ladder carries a current at some internal nodes to the output with gain, so the 11 cells cost 12.3 dB of supply rejection, not 10 dB. Output inverters of ordinary size reach only 47 dB in the worst of 30 samples.
     - major
     - Each cell with its CM-load share rejects supply ripple by at least 57 dB in every one of 30 samples at tt, slow and fast. The cell is sized from a mismatch probe before it is drawn, and the layout avoids any gradient shared by all cells.
     - gm_psrr in the sign-off run, over 30 samples at tt, slow and fast. Later part: rx_filter, for supply_rejection over mismatch.
   * - R7
     - The SAR truncates, so its error runs from zero to a full step on one side. With a 4.6% step at the fast corner the edge can fall to -7.6% against a window of -7.2%.
     - major
     - The tool raises k by half a fine step.
     - Later part: gmc tool, for a test of k. Later part: rx_filter, for passband_edge over mismatch at the fast corner.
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

Second review
-------------
