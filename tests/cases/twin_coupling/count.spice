.subckt gm_cell inp inn outp outn vtune_n vdda vssa
Xbank k1b k2b k3b k4b k5b k6b k7b k8b k9b wellb antb zoob vssa bank
C0 k5a vdda 8f
C1 k1a vdda 12f
C2 anta vdda 3f
C3 k9a vdda 4f
C4 k3a vdda 10f
C5 zooa vdda 3.0004f
C6 k7a vdda 6f
C7 k2a vdda 11f
C8 wella vdda 3.0011f
C9 k4a vdda 9f
C10 k8a vdda 5f
C11 k6a vdda 7f
.ends gm_cell
