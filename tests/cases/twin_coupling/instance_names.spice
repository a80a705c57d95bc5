.subckt gm_cell inp inn outp outn vtune_n vdda vssa
XM3a xhalfa_out inn xhalfa_top vdda sg13_lv_pmos w=40u l=4u ng=8
XM3b xhalfb_out inp xhalfb_top vdda sg13_lv_pmos w=40u l=4u ng=8
C0 xhalfa_out vdda 2f
C1 xhalfb_out vdda 1f
C2 outp vdda 1.5f
C3 outn vdda 1f
.ends gm_cell
