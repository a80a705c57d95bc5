.subckt gm_cell inp inn outp outn vtune_n vdda vssa
C0 outp topb 2.1f
T0 outp vssa outn vssa z0=50 td=10p
.ends gm_cell
