* Port check case: the cell is cut off before its end
.subckt ports_cell inp inn outp outn
+ vdda vssa
Xa inp outp vdda vssa ports_half
Xb inn ou
