.subckt gm_cell inp inn outp outn vtune_n vdda vssa
XM3a outp.n2 inn topa vdda sg13_lv_pmos w=40u l=4u ng=8
XM3b outn inp topb.t1 vdda sg13_lv_pmos w=40u l=4u ng=8
R0 outp outp.n1 12.5
R1 outp.n1 outp.n2 3.1
R2 topb topb.t1 8.0
C0 outp.n1 topb.t1 3f
C1 outp.n2 topb 1f
C2 outn topa 1f
C3 outp.n1 outp.n2 0.4f
C4 topb.t1 sub! 2f
.ends gm_cell
