.subckt gm_cell inp inn outp outn vtune_n vdda vssa
C0 outp topb {cpar}
.ends gm_cell
