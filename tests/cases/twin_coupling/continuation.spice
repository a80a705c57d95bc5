.subckt gm_cell inp inn
+ outp outn vtune_n
* the supplies follow a comment
+ vdda vssa
XM3a outp inn topa vdda
+ sg13_lv_pmos w=40u l=4u ng=8
XM3b outn inp
+ topb vdda sg13_lv_pmos w=40u l=4u ng=8
C0 outp
+ topb 3.2f $ **FLOATING
C1 outn topa
+ 1.2f
C2 topa
+ vssa
+ 0.5f
.ends gm_cell
