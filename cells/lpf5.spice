* Written by gmc netlist from design/lpf5.tcl and the gm_cell characterisation at tt. Do not edit.
* Elements predistorted for a node loss of 0.02781 and lead resistors for 0.625 of the lag, 3.456 ns, fitted against the measured cell at every corner.
.subckt lpf5 inp inn outp outn vtune_n vcm vdda vssa
* transconductors, every second cell on a node with both pairs swapped
xinput inp inn n1p n1n vtune_n vdda vssa gm_cell
xsource n1p n1n n1n n1p vtune_n vdda vssa gm_cell
xl2_left_in n1p n1n l2p l2n vtune_n vdda vssa gm_cell
xl2_right_in n3p n3n l2n l2p vtune_n vdda vssa gm_cell
xl2_left_out l2n l2p n1p n1n vtune_n vdda vssa gm_cell
xl2_right_out l2p l2n n3p n3n vtune_n vdda vssa gm_cell
xl4_left_in n3p n3n l4p l4n vtune_n vdda vssa gm_cell
xl4_right_in outp outn l4n l4p vtune_n vdda vssa gm_cell
xl4_left_out l4p l4n n3n n3p vtune_n vdda vssa gm_cell
xl4_right_out l4p l4n outp outn vtune_n vdda vssa gm_cell
xload outp outn outn outp vtune_n vdda vssa gm_cell
* grounded pairs, per side to vssa, each MIM behind its lead resistor
xrn1p1 n1p n1p_lead1 vssa rppd w=1u l=10.12u
xcn1p1 n1p_lead1 vssa cap_cmim w=51.08u l=51.08u
xrn1n1 n1n n1n_lead1 vssa rppd w=1u l=10.12u
xcn1n1 n1n_lead1 vssa cap_cmim w=51.08u l=51.08u
xrl2p1 l2p l2p_lead1 vssa rppd w=1u l=3.72u
xcl2p1 l2p_lead1 vssa cap_cmim w=68.51u l=68.51u
xrl2n1 l2n l2n_lead1 vssa rppd w=1u l=3.72u
xcl2n1 l2n_lead1 vssa cap_cmim w=68.51u l=68.51u
xrn3p1 n3p n3p_lead1 vssa rppd w=1u l=3.34u
xcn3p1 n3p_lead1 vssa cap_cmim w=63.6u l=63.6u
xrn3p2 n3p n3p_lead2 vssa rppd w=1u l=3.34u
xcn3p2 n3p_lead2 vssa cap_cmim w=63.6u l=63.6u
xrn3n1 n3n n3n_lead1 vssa rppd w=1u l=3.34u
xcn3n1 n3n_lead1 vssa cap_cmim w=63.6u l=63.6u
xrn3n2 n3n n3n_lead2 vssa rppd w=1u l=3.34u
xcn3n2 n3n_lead2 vssa cap_cmim w=63.6u l=63.6u
xrl4p1 l4p l4p_lead1 vssa rppd w=1u l=6.67u
xcl4p1 l4p_lead1 vssa cap_cmim w=57.39u l=57.39u
xrl4n1 l4n l4n_lead1 vssa rppd w=1u l=6.67u
xcl4n1 l4n_lead1 vssa cap_cmim w=57.39u l=57.39u
xrn5p1 outp outp_lead1 vssa rppd w=1u l=50.1u
xcn5p1 outp_lead1 vssa cap_cmim w=33.26u l=33.26u
xrn5n1 outn outn_lead1 vssa rppd w=1u l=50.1u
xcn5n1 outn_lead1 vssa cap_cmim w=33.26u l=33.26u
* floating pairs
xrc2p1 c2p_lead1 n3p vssa rppd w=1u l=12.83u
xc2p1 n1p c2p_lead1 cap_cmim w=26.03u l=26.03u
xrc2n1 c2n_lead1 n3n vssa rppd w=1u l=12.83u
xc2n1 n1n c2n_lead1 cap_cmim w=26.03u l=26.03u
xrc4p1 c4p_lead1 outp vssa rppd w=1u l=4.45u
xc4p1 n3p c4p_lead1 cap_cmim w=43.42u l=43.42u
xrc4n1 c4n_lead1 outn vssa rppd w=1u l=4.45u
xc4n1 n3n c4n_lead1 cap_cmim w=43.42u l=43.42u
* common-mode reference, a gm_cell with its four pins tied
xreference vcm vcm vcm vcm vtune_n vdda vssa gm_cell
.ends lpf5
