* Port check case: one cell with a half as a subcell
.subckt ports_half in out vdda vssa
R1 in out 10k
C1 out vssa 100f
.ends ports_half

.subckt ports_cell inp inn outp outn
+ vdda vssa params: load=100f
Xa inp outp vdda vssa ports_half
Xb inn outn vdda vssa ports_half
Cload outp outn {load}
.ends ports_cell
