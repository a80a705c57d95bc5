.subckt gm_cell inp inn outp outn vtune_n vdda vssa
XM1a biasa inp topa vdda sg13_lv_pmos w=40u l=4u ng=8
XM1b biasb inn topb vdda sg13_lv_pmos w=40u l=4u ng=8
XM3a outp inn topa vdda sg13_lv_pmos w=40u l=4u ng=8
XM3b outn inp topb vdda sg13_lv_pmos w=40u l=4u ng=8
C0 outp topb 2.1f
C1 outn topa 2.1f
C2 biasa vdda 3.25f
C3 biasb vdda 3.25f
C4 inn topa 0.8f
C5 inp topb 0.8f
C6 outp outn 5f
C7 topa sub! 12f
C8 topb sub! 12f
C9 vdda 0 40f
.ends gm_cell
