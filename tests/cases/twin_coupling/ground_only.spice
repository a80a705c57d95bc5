.subckt gm_cell inp inn outp outn vtune_n vdda vssa
XM5a topa biasa vdda vdda sg13_lv_pmos w=40u l=1u ng=8
C0 topa sub! 12f
C1 biasa 0 3f
C2 GND outp 1f
.ends gm_cell
