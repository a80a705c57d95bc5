* Written by gmc netlist from design/lpf5.tcl and the gm_cell characterisation at tt. Do not edit.
* Elements predistorted for a node loss of 0.02971, fitted against the measured cell at every corner.
.subckt lpf5 inp inn outp outn coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vcm vdda vssa
* transconductors
xinput inp inn n1p n1n coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xsource n1n n1p n1p n1n coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xl2_left_in n1p n1n l2p l2n coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xl2_right_in n3n n3p l2p l2n coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xl2_left_out l2n l2p n1p n1n coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xl2_right_out l2p l2n n3p n3n coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xl4_left_in n3p n3n l4p l4n coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xl4_right_in outn outp l4p l4n coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xl4_left_out l4n l4p n3p n3n coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xl4_right_out l4p l4n outp outn coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
xload outn outp outp outn coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa gm_cell
* grounded pairs, per side to vssa
xcn1p1 n1p vssa cap_cmim w=56.0u l=56.0u
xcn1n1 n1n vssa cap_cmim w=56.0u l=56.0u
xcl2p1 l2p vssa cap_cmim w=54.86u l=54.86u
xcl2p2 l2p vssa cap_cmim w=54.86u l=54.86u
xcl2n1 l2n vssa cap_cmim w=54.86u l=54.86u
xcl2n2 l2n vssa cap_cmim w=54.86u l=54.86u
xcn3p1 n3p vssa cap_cmim w=66.25u l=66.25u
xcn3p2 n3p vssa cap_cmim w=66.25u l=66.25u
xcn3n1 n3n vssa cap_cmim w=66.25u l=66.25u
xcn3n2 n3n vssa cap_cmim w=66.25u l=66.25u
xcl4p1 l4p vssa cap_cmim w=67.53u l=67.53u
xcl4n1 l4n vssa cap_cmim w=67.53u l=67.53u
xcn5p1 outp vssa cap_cmim w=40.31u l=40.31u
xcn5n1 outn vssa cap_cmim w=40.31u l=40.31u
* floating pairs
xc2p1 n1p n3p cap_cmim w=25.85u l=25.85u
xc2n1 n1n n3n cap_cmim w=25.85u l=25.85u
xc4p1 n3p outp cap_cmim w=43.28u l=43.28u
xc4n1 n3n outn cap_cmim w=43.28u l=43.28u
* common-mode reference, a diode-connected CM-load inverter
XVCMP vcm vcm vdda vdda sg13_lv_pmos w=4u l=2u ng=1
XVCMN vcm vcm vssa vssa sg13_lv_nmos w=2.46u l=4.92u ng=1
.ends lpf5
