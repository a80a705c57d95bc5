.subckt gm_cell inp inn outp outn coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa
XM1a biasa inp topa vdda sg13_lv_pmos w=40u l=
XM4a outp inn ?? vssa sg13_lv_nmos w=20u l=2u ng=4
