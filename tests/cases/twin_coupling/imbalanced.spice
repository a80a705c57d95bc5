.subckt gm_cell inp inn outp outn vtune_n vdda vssa
XM5a topa biasa vdda vdda sg13_lv_pmos w=40u l=1u ng=8
XM5b topb biasb vdda vdda sg13_lv_pmos w=40u l=1u ng=8
XM8a foota vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XM8b footb vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
C0 topb outp 11.5f
C1 outn topa 2.1f
C2 biasa vssa 4.2f
C3 vssa biasb 1.0f
C4 foota vtune_n 0.6f
C5 vtune_n footb 0.6f
C6 bottoma sub! 9f
.ends gm_cell
