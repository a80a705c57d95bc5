gm_cell, the unit transconductor
================================

Design
------

gm_cell is the one transconductor of the filter. It has two mirrored halves, a and b, each the self-biased inverter amplifier of the reference paper (CMOS Low-voltage Filter for RFID Reader Using a Self-biased Transconductor, section 2, figure 3). Half a takes inp on its input inverter M1a and M2a and inn on its output inverter M3a and M4a, and drives outp. Half b takes the inputs crossed and drives outn. The input inverter's drain is the self-bias node, which drives the gates of every tail segment of its half. gm_cell_single is half a alone with the same code logic, kept for the gain comparison.

MC1 and MC2 are wide switches that tie the upper and the lower tail nodes of the two halves together. With the tail nodes tied, the tail is a virtual ground for the differential signal and the bias node carries only the common mode. Weak links left the bias node in the signal path and halved Gm between DC and 1 MHz (design review, change C1).

Each output carries a common-mode load of four inverters fed from the tail nodes of its own half, one with its input tied to its output and one cross-coupled from the other output. The load inverters run in strong inversion with long channels at about a quarter of the main inverter's gm. The cross-coupled inverter is 1.45 times the diode-connected one, which cancels most of the output inverter's conductance and leaves about 0.5% of Gm.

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
     - differential output current, out of outp for a positive input (gm_cell_single has out)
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

Every segment of a bank has the same length and fingers of one width, 0.3 um. Near threshold, the conductance per square of these devices moves by 10% to 30% with width at the fast corner, and that of the nmos by 5% to 25% with length, so binary weights drawn at different widths broke monotonic Gm (design review, change C3). The price is long tail devices, up to 118 um for bank 0 of the nmos tail, which set the width of the layout.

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
     - 5.8 / 4, 2.9 / 8
     - 1, 1
   * - Tail links MC1 (pmos), MC2 (nmos)
     - 20 / 0.13
     - 4
   * - Tail segments
     - 0.3 per finger, length per bank
     - 1 to 37 units

Layout
------

layout/gm_cell.py places the input devices of both halves in one common-centroid row per device kind, with a dummy at each end, each device next to its twin of the other half. The CM-load devices and the tail links sit in the middle of those rows. The tail segments fill folded rows above and below, half a mirrored by half b about the cell's centre line, and the code logic forms two rows at the top edge, where the code bits enter. Every nmos row sits in a p+ ring on vssa and every pmos row in an n+ ring on vdda.

Normal operation
----------------

The figures below are from the sign-off run named in each table, on the extracted netlist.

Special cases
-------------

Supply rejection
~~~~~~~~~~~~~~~~

Held code
~~~~~~~~~

The second review of the plan asked how far Gm moves at a held code. We ran the cell at the code nearest 50 uS at each corner and at the cold slow and hot fast crossings, with VDDA 30 mV higher and with the temperature 10 C higher.

Crossings
~~~~~~~~~
