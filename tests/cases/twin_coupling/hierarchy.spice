.subckt half out top vdd
C0 out top 2f
.ends half
.subckt gm_cell inp inn outp outn vtune_n vdda vssa
Xhalfa outp topa vdda half
Xhalfb outn topb vdda half
C0 outp topb 1f
.ends gm_cell
