.subckt gm_cell inp inn outp outn vtune_n vdda vssa
XM3a outp inn topa vdda sg13_lv_pmos w=40u l=4u ng=8
XM3b outn inp topb vdda sg13_lv_pmos w=40u l=4u ng=8
C0 outp topb 4.7f
C1 topb outp 0.0023p
C2 OUTP TOPB 1.1e-15
C3 outp topb 800a
C4 outn topa 2.05fF
C5 topa outn 350e-18
C6 outn topa 0.5f m=2
C7 topa vdda 1.5F
C8 topb vdda 1.5f
.ends gm_cell
