* Written by gmc netlist from design/gm_cell.tcl and its gm/ID tables. Do not edit.
.subckt tune_dac coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 vtune_n vdda vssa
* reference
XRN1 reference_n reference_n vssa vssa sg13_lv_nmos w=10u l=1u ng=2
XRN2 reference_p reference_n degenerate vssa sg13_lv_nmos w=80u l=1u ng=16
XRR degenerate vssa vssa rppd w=0.5e-6 l=65.75e-6
XRP1 reference_p reference_p vdda vdda sg13_lv_pmos w=24u l=8u ng=24
XRP2 reference_n reference_p vdda vdda sg13_lv_pmos w=24u l=8u ng=24
XRS reference_n vssa vdda vdda sg13_lv_pmos w=0.15u l=40u ng=1
* code buffers on VDDA
XBcoarse1P coarse1_b coarse1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBcoarse1N coarse1_b coarse1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XBcoarse0P coarse0_b coarse0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBcoarse0N coarse0_b coarse0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XBfine5P fine5_b fine5 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBfine5N fine5_b fine5 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XBfine4P fine4_b fine4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBfine4N fine4_b fine4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XBfine3P fine3_b fine3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBfine3N fine3_b fine3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XBfine2P fine2_b fine2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBfine2N fine2_b fine2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XBfine1P fine1_b fine1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBfine1N fine1_b fine1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XBfine0P fine0_b fine0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBfine0N fine0_b fine0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XBcoarse1TP coarse1_t coarse1_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBcoarse1TN coarse1_t coarse1_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XBcoarse0TP coarse0_t coarse0_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XBcoarse0TN coarse0_t coarse0_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
* fine mirror
XF vtune_n reference_p fine_base vdda sg13_lv_pmos w=130u l=8u ng=130
XSF fine_base vssa vdda vdda sg13_lv_pmos w=65u l=0.13u ng=130
XF0 vtune_n reference_p fine_source0 vdda sg13_lv_pmos w=1u l=8u ng=1
XS0 fine_source0 fine0_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XF1 vtune_n reference_p fine_source1 vdda sg13_lv_pmos w=2u l=8u ng=2
XS1 fine_source1 fine1_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=2
XF2 vtune_n reference_p fine_source2 vdda sg13_lv_pmos w=4u l=8u ng=4
XS2 fine_source2 fine2_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=4
XF3 vtune_n reference_p fine_source3 vdda sg13_lv_pmos w=8u l=8u ng=8
XS3 fine_source3 fine3_b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=8
XF4 vtune_n reference_p fine_source4 vdda sg13_lv_pmos w=16u l=8u ng=16
XS4 fine_source4 fine4_b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=16
XF5 vtune_n reference_p fine_source5 vdda sg13_lv_pmos w=32u l=8u ng=32
XS5 fine_source5 fine5_b vdda vdda sg13_lv_pmos w=16u l=0.13u ng=32
* diode copies of M8, one selected by the coarse bits
XD0 diode0 vtune_n vssa vssa sg13_lv_nmos w=540u l=8u ng=108
XE0A vtune_n coarse1_b select0 vssa sg13_lv_nmos w=27u l=0.13u ng=5
XE0B select0 coarse0_b diode0 vssa sg13_lv_nmos w=27u l=0.13u ng=5
XD1 diode1 vtune_n vssa vssa sg13_lv_nmos w=360u l=8u ng=72
XE1A vtune_n coarse1_b select1 vssa sg13_lv_nmos w=18u l=0.13u ng=4
XE1B select1 coarse0_t diode1 vssa sg13_lv_nmos w=18u l=0.13u ng=4
XD2 diode2 vtune_n vssa vssa sg13_lv_nmos w=240u l=8u ng=48
XE2A vtune_n coarse1_t select2 vssa sg13_lv_nmos w=12u l=0.13u ng=3
XE2B select2 coarse0_b diode2 vssa sg13_lv_nmos w=12u l=0.13u ng=3
XD3 diode3 vtune_n vssa vssa sg13_lv_nmos w=160u l=8u ng=32
XE3A vtune_n coarse1_t select3 vssa sg13_lv_nmos w=8u l=0.13u ng=2
XE3B select3 coarse0_t diode3 vssa sg13_lv_nmos w=8u l=0.13u ng=2
* line decoupling
XCD vtune_n vssa cap_cmim w=20u l=20u
.ends tune_dac
