* Probe for the row layout library: half of a self-biased inverter amplifier.
.subckt probe_cell in out en_p en_n vdda vssa
* input inverter
XM1 bias in top vdda sg13_lv_pmos w=2u l=0.5u ng=2
XM2 bias in bottom vssa sg13_lv_nmos w=1u l=0.5u ng=2
* output inverter
XM3 out in top vdda sg13_lv_pmos w=4u l=0.13u ng=4
XM4 out in bottom vssa sg13_lv_nmos w=2u l=0.13u ng=4
* tails
XM5 top bias vdda vdda sg13_lv_pmos w=10u l=2u ng=2
XM6 bottom bias vssa vssa sg13_lv_nmos w=5u l=1u ng=1
* switched tail segments
XM7 tail_p bias vdda vdda sg13_lv_pmos w=4u l=1u ng=2
XM8 top en_p tail_p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XM9 tail_n bias vssa vssa sg13_lv_nmos w=2u l=1u ng=2
XM10 bottom en_n tail_n vssa sg13_lv_nmos
+ w=1u l=0.13u ng=1
.ends probe_cell
