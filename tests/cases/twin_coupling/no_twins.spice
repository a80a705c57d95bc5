.subckt tune_dac code0 code1 vtune_n vdda vssa
C0 code0 vtune_n 0.4f
C1 code1 code0 0.2f
.ends tune_dac
