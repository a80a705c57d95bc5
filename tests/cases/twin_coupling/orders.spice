.subckt gm_cell inp inn outp outn vtune_n vdda vssa
XM5a topa biasa vdda vdda sg13_lv_pmos w=40u l=1u ng=8
XM5b topb biasb vdda vdda sg13_lv_pmos w=40u l=1u ng=8
C0 biasa vdda 1.25f
C1 vdda biasa 0.75f
C2 biasb vdda 0.5f
.ends gm_cell
