.subckt gm_cell inp inn outp outn vtune_n vdda vssa
C0 outp topb 2.1f
C1 outn 2.1f
.ends gm_cell
