* Written by gmc netlist from design/gm_cell.tcl and its gm/ID tables. Do not edit.
.subckt gm_cell inp inn outp outn coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda vssa
* half a drives outp, half b drives outn
XM1a biasa inp topa vdda sg13_lv_pmos w=80u l=2u ng=16
XM2a biasa inp bottoma vssa sg13_lv_nmos w=49.2u l=4.92u ng=12
XM3a outp inn topa vdda sg13_lv_pmos w=80u l=2u ng=16
XM4a outp inn bottoma vssa sg13_lv_nmos w=49.2u l=4.92u ng=12
XTPa0 topa biasa vdda vdda sg13_lv_pmos w=1.5u l=9.97u ng=5
XTPa0F0K1 tpa0f0k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F0K2 tpa0f0k2 biasa tpa0f0k1 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F0K3 tpa0f0k3 biasa tpa0f0k2 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F0K4 tpa0f0k4 biasa tpa0f0k3 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F0K5 tpa0f0k5 biasa tpa0f0k4 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F0K6 tpa0f0k6 biasa tpa0f0k5 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F0K7 tpa0f0k7 biasa tpa0f0k6 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F0K8 tailpa0f0 biasa tpa0f0k7 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XSPa0F0 topa enable00_b tailpa0f0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa0F1K1 tpa0f1k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F1K2 tpa0f1k2 biasa tpa0f1k1 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F1K3 tpa0f1k3 biasa tpa0f1k2 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F1K4 tailpa0f1 biasa tpa0f1k3 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XSPa0F1 topa enable01_b tailpa0f1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa0F2K1 tpa0f2k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPa0F2K2 tailpa0f2 biasa tpa0f2k1 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XSPa0F2 topa enable02_b tailpa0f2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa0F3 tailpa0f3 biasa vdda vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XSPa0F3 topa enable03_b tailpa0f3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa0F4 tailpa0f4 biasa vdda vdda sg13_lv_pmos w=0.6u l=9.97u ng=2
XSPa0F4 topa enable04_b tailpa0f4 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa1K1 tpa1k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPa1K2 tpa1k2 biasa tpa1k1 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPa1K3 tpa1k3 biasa tpa1k2 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPa1K4 tailpa1 biasa tpa1k3 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XSPa1 topa above0_b tailpa1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa1F0K1 tpa1f0k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPa1F0K2 tpa1f0k2 biasa tpa1f0k1 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPa1F0K3 tpa1f0k3 biasa tpa1f0k2 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPa1F0K4 tailpa1f0 biasa tpa1f0k3 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XSPa1F0 topa enable10_b tailpa1f0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa1F1K1 tpa1f1k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPa1F1K2 tailpa1f1 biasa tpa1f1k1 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XSPa1F1 topa enable11_b tailpa1f1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa1F2 tailpa1f2 biasa vdda vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XSPa1F2 topa enable12_b tailpa1f2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa1F3 tailpa1f3 biasa vdda vdda sg13_lv_pmos w=0.6u l=10.12u ng=2
XSPa1F3 topa enable13_b tailpa1f3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa1F4 tailpa1f4 biasa vdda vdda sg13_lv_pmos w=1.2u l=10.12u ng=4
XSPa1F4 topa enable14_b tailpa1f4 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa2K1 tpa2k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPa2K2 tpa2k2 biasa tpa2k1 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPa2K3 tpa2k3 biasa tpa2k2 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPa2K4 tailpa2 biasa tpa2k3 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XSPa2 topa above1_b tailpa2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa2F0K1 tpa2f0k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPa2F0K2 tpa2f0k2 biasa tpa2f0k1 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPa2F0K3 tpa2f0k3 biasa tpa2f0k2 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPa2F0K4 tailpa2f0 biasa tpa2f0k3 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XSPa2F0 topa enable20_b tailpa2f0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa2F1K1 tpa2f1k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPa2F1K2 tailpa2f1 biasa tpa2f1k1 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XSPa2F1 topa enable21_b tailpa2f1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa2F2 tailpa2f2 biasa vdda vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XSPa2F2 topa enable22_b tailpa2f2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa2F3 tailpa2f3 biasa vdda vdda sg13_lv_pmos w=0.6u l=5.17u ng=2
XSPa2F3 topa enable23_b tailpa2f3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa2F4 tailpa2f4 biasa vdda vdda sg13_lv_pmos w=1.2u l=5.17u ng=4
XSPa2F4 topa enable24_b tailpa2f4 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa3K1 tpa3k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XTPa3K2 tailpa3 biasa tpa3k1 vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XSPa3 topa above2_b tailpa3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa3F0K1 tpa3f0k1 biasa vdda vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XTPa3F0K2 tailpa3f0 biasa tpa3f0k1 vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XSPa3F0 topa enable30_b tailpa3f0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa3F1 tailpa3f1 biasa vdda vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XSPa3F1 topa enable31_b tailpa3f1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa3F2 tailpa3f2 biasa vdda vdda sg13_lv_pmos w=0.6u l=4.54u ng=2
XSPa3F2 topa enable32_b tailpa3f2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa3F3 tailpa3f3 biasa vdda vdda sg13_lv_pmos w=1.2u l=4.54u ng=4
XSPa3F3 topa enable33_b tailpa3f3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPa3F4 tailpa3f4 biasa vdda vdda sg13_lv_pmos w=2.4u l=4.54u ng=8
XSPa3F4 topa enable34_b tailpa3f4 vdda sg13_lv_pmos w=0.69u l=0.13u ng=1
XTNa0 bottoma biasa vssa vssa sg13_lv_nmos w=1.5u l=19.95u ng=5
XTNa0F0K1 tna0f0k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F0K2 tna0f0k2 biasa tna0f0k1 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F0K3 tna0f0k3 biasa tna0f0k2 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F0K4 tna0f0k4 biasa tna0f0k3 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F0K5 tna0f0k5 biasa tna0f0k4 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F0K6 tna0f0k6 biasa tna0f0k5 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F0K7 tna0f0k7 biasa tna0f0k6 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F0K8 tailna0f0 biasa tna0f0k7 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XSNa0F0 bottoma enable00 tailna0f0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa0F1K1 tna0f1k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F1K2 tna0f1k2 biasa tna0f1k1 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F1K3 tna0f1k3 biasa tna0f1k2 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F1K4 tailna0f1 biasa tna0f1k3 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XSNa0F1 bottoma enable01 tailna0f1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa0F2K1 tna0f2k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNa0F2K2 tailna0f2 biasa tna0f2k1 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XSNa0F2 bottoma enable02 tailna0f2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa0F3 tailna0f3 biasa vssa vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XSNa0F3 bottoma enable03 tailna0f3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa0F4 tailna0f4 biasa vssa vssa sg13_lv_nmos w=0.6u l=19.95u ng=2
XSNa0F4 bottoma enable04 tailna0f4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa1K1 tna1k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNa1K2 tna1k2 biasa tna1k1 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNa1K3 tna1k3 biasa tna1k2 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNa1K4 tailna1 biasa tna1k3 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XSNa1 bottoma above0 tailna1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa1F0K1 tna1f0k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNa1F0K2 tna1f0k2 biasa tna1f0k1 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNa1F0K3 tna1f0k3 biasa tna1f0k2 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNa1F0K4 tailna1f0 biasa tna1f0k3 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XSNa1F0 bottoma enable10 tailna1f0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa1F1K1 tna1f1k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNa1F1K2 tailna1f1 biasa tna1f1k1 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XSNa1F1 bottoma enable11 tailna1f1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa1F2 tailna1f2 biasa vssa vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XSNa1F2 bottoma enable12 tailna1f2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa1F3 tailna1f3 biasa vssa vssa sg13_lv_nmos w=0.6u l=20.25u ng=2
XSNa1F3 bottoma enable13 tailna1f3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa1F4 tailna1f4 biasa vssa vssa sg13_lv_nmos w=1.2u l=20.25u ng=4
XSNa1F4 bottoma enable14 tailna1f4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa2K1 tna2k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNa2K2 tna2k2 biasa tna2k1 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNa2K3 tna2k3 biasa tna2k2 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNa2K4 tailna2 biasa tna2k3 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XSNa2 bottoma above1 tailna2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa2F0K1 tna2f0k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNa2F0K2 tna2f0k2 biasa tna2f0k1 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNa2F0K3 tna2f0k3 biasa tna2f0k2 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNa2F0K4 tailna2f0 biasa tna2f0k3 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XSNa2F0 bottoma enable20 tailna2f0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa2F1K1 tna2f1k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNa2F1K2 tailna2f1 biasa tna2f1k1 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XSNa2F1 bottoma enable21 tailna2f1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa2F2 tailna2f2 biasa vssa vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XSNa2F2 bottoma enable22 tailna2f2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa2F3 tailna2f3 biasa vssa vssa sg13_lv_nmos w=0.6u l=10.33u ng=2
XSNa2F3 bottoma enable23 tailna2f3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa2F4 tailna2f4 biasa vssa vssa sg13_lv_nmos w=1.2u l=10.33u ng=4
XSNa2F4 bottoma enable24 tailna2f4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa3K1 tna3k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XTNa3K2 tailna3 biasa tna3k1 vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XSNa3 bottoma above2 tailna3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa3F0K1 tna3f0k1 biasa vssa vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XTNa3F0K2 tailna3f0 biasa tna3f0k1 vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XSNa3F0 bottoma enable30 tailna3f0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa3F1 tailna3f1 biasa vssa vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XSNa3F1 bottoma enable31 tailna3f1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa3F2 tailna3f2 biasa vssa vssa sg13_lv_nmos w=0.6u l=9.08u ng=2
XSNa3F2 bottoma enable32 tailna3f2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa3F3 tailna3f3 biasa vssa vssa sg13_lv_nmos w=1.2u l=9.08u ng=4
XSNa3F3 bottoma enable33 tailna3f3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNa3F4 tailna3f4 biasa vssa vssa sg13_lv_nmos w=2.4u l=9.08u ng=8
XSNa3F4 bottoma enable34 tailna3f4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1b biasb inn topb vdda sg13_lv_pmos w=80u l=2u ng=16
XM2b biasb inn bottomb vssa sg13_lv_nmos w=49.2u l=4.92u ng=12
XM3b outn inp topb vdda sg13_lv_pmos w=80u l=2u ng=16
XM4b outn inp bottomb vssa sg13_lv_nmos w=49.2u l=4.92u ng=12
XTPb0 topb biasb vdda vdda sg13_lv_pmos w=1.5u l=9.97u ng=5
XTPb0F0K1 tpb0f0k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F0K2 tpb0f0k2 biasb tpb0f0k1 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F0K3 tpb0f0k3 biasb tpb0f0k2 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F0K4 tpb0f0k4 biasb tpb0f0k3 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F0K5 tpb0f0k5 biasb tpb0f0k4 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F0K6 tpb0f0k6 biasb tpb0f0k5 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F0K7 tpb0f0k7 biasb tpb0f0k6 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F0K8 tailpb0f0 biasb tpb0f0k7 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XSPb0F0 topb enable00_b tailpb0f0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb0F1K1 tpb0f1k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F1K2 tpb0f1k2 biasb tpb0f1k1 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F1K3 tpb0f1k3 biasb tpb0f1k2 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F1K4 tailpb0f1 biasb tpb0f1k3 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XSPb0F1 topb enable01_b tailpb0f1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb0F2K1 tpb0f2k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XTPb0F2K2 tailpb0f2 biasb tpb0f2k1 vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XSPb0F2 topb enable02_b tailpb0f2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb0F3 tailpb0f3 biasb vdda vdda sg13_lv_pmos w=0.3u l=9.97u ng=1
XSPb0F3 topb enable03_b tailpb0f3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb0F4 tailpb0f4 biasb vdda vdda sg13_lv_pmos w=0.6u l=9.97u ng=2
XSPb0F4 topb enable04_b tailpb0f4 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb1K1 tpb1k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPb1K2 tpb1k2 biasb tpb1k1 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPb1K3 tpb1k3 biasb tpb1k2 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPb1K4 tailpb1 biasb tpb1k3 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XSPb1 topb above0_b tailpb1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb1F0K1 tpb1f0k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPb1F0K2 tpb1f0k2 biasb tpb1f0k1 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPb1F0K3 tpb1f0k3 biasb tpb1f0k2 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPb1F0K4 tailpb1f0 biasb tpb1f0k3 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XSPb1F0 topb enable10_b tailpb1f0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb1F1K1 tpb1f1k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XTPb1F1K2 tailpb1f1 biasb tpb1f1k1 vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XSPb1F1 topb enable11_b tailpb1f1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb1F2 tailpb1f2 biasb vdda vdda sg13_lv_pmos w=0.3u l=10.12u ng=1
XSPb1F2 topb enable12_b tailpb1f2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb1F3 tailpb1f3 biasb vdda vdda sg13_lv_pmos w=0.6u l=10.12u ng=2
XSPb1F3 topb enable13_b tailpb1f3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb1F4 tailpb1f4 biasb vdda vdda sg13_lv_pmos w=1.2u l=10.12u ng=4
XSPb1F4 topb enable14_b tailpb1f4 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb2K1 tpb2k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPb2K2 tpb2k2 biasb tpb2k1 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPb2K3 tpb2k3 biasb tpb2k2 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPb2K4 tailpb2 biasb tpb2k3 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XSPb2 topb above1_b tailpb2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb2F0K1 tpb2f0k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPb2F0K2 tpb2f0k2 biasb tpb2f0k1 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPb2F0K3 tpb2f0k3 biasb tpb2f0k2 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPb2F0K4 tailpb2f0 biasb tpb2f0k3 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XSPb2F0 topb enable20_b tailpb2f0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb2F1K1 tpb2f1k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XTPb2F1K2 tailpb2f1 biasb tpb2f1k1 vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XSPb2F1 topb enable21_b tailpb2f1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb2F2 tailpb2f2 biasb vdda vdda sg13_lv_pmos w=0.3u l=5.17u ng=1
XSPb2F2 topb enable22_b tailpb2f2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb2F3 tailpb2f3 biasb vdda vdda sg13_lv_pmos w=0.6u l=5.17u ng=2
XSPb2F3 topb enable23_b tailpb2f3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb2F4 tailpb2f4 biasb vdda vdda sg13_lv_pmos w=1.2u l=5.17u ng=4
XSPb2F4 topb enable24_b tailpb2f4 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb3K1 tpb3k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XTPb3K2 tailpb3 biasb tpb3k1 vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XSPb3 topb above2_b tailpb3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb3F0K1 tpb3f0k1 biasb vdda vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XTPb3F0K2 tailpb3f0 biasb tpb3f0k1 vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XSPb3F0 topb enable30_b tailpb3f0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb3F1 tailpb3f1 biasb vdda vdda sg13_lv_pmos w=0.3u l=4.54u ng=1
XSPb3F1 topb enable31_b tailpb3f1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb3F2 tailpb3f2 biasb vdda vdda sg13_lv_pmos w=0.6u l=4.54u ng=2
XSPb3F2 topb enable32_b tailpb3f2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb3F3 tailpb3f3 biasb vdda vdda sg13_lv_pmos w=1.2u l=4.54u ng=4
XSPb3F3 topb enable33_b tailpb3f3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
XTPb3F4 tailpb3f4 biasb vdda vdda sg13_lv_pmos w=2.4u l=4.54u ng=8
XSPb3F4 topb enable34_b tailpb3f4 vdda sg13_lv_pmos w=0.69u l=0.13u ng=1
XTNb0 bottomb biasb vssa vssa sg13_lv_nmos w=1.5u l=19.95u ng=5
XTNb0F0K1 tnb0f0k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F0K2 tnb0f0k2 biasb tnb0f0k1 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F0K3 tnb0f0k3 biasb tnb0f0k2 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F0K4 tnb0f0k4 biasb tnb0f0k3 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F0K5 tnb0f0k5 biasb tnb0f0k4 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F0K6 tnb0f0k6 biasb tnb0f0k5 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F0K7 tnb0f0k7 biasb tnb0f0k6 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F0K8 tailnb0f0 biasb tnb0f0k7 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XSNb0F0 bottomb enable00 tailnb0f0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb0F1K1 tnb0f1k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F1K2 tnb0f1k2 biasb tnb0f1k1 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F1K3 tnb0f1k3 biasb tnb0f1k2 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F1K4 tailnb0f1 biasb tnb0f1k3 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XSNb0F1 bottomb enable01 tailnb0f1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb0F2K1 tnb0f2k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XTNb0F2K2 tailnb0f2 biasb tnb0f2k1 vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XSNb0F2 bottomb enable02 tailnb0f2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb0F3 tailnb0f3 biasb vssa vssa sg13_lv_nmos w=0.3u l=19.95u ng=1
XSNb0F3 bottomb enable03 tailnb0f3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb0F4 tailnb0f4 biasb vssa vssa sg13_lv_nmos w=0.6u l=19.95u ng=2
XSNb0F4 bottomb enable04 tailnb0f4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb1K1 tnb1k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNb1K2 tnb1k2 biasb tnb1k1 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNb1K3 tnb1k3 biasb tnb1k2 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNb1K4 tailnb1 biasb tnb1k3 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XSNb1 bottomb above0 tailnb1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb1F0K1 tnb1f0k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNb1F0K2 tnb1f0k2 biasb tnb1f0k1 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNb1F0K3 tnb1f0k3 biasb tnb1f0k2 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNb1F0K4 tailnb1f0 biasb tnb1f0k3 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XSNb1F0 bottomb enable10 tailnb1f0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb1F1K1 tnb1f1k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XTNb1F1K2 tailnb1f1 biasb tnb1f1k1 vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XSNb1F1 bottomb enable11 tailnb1f1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb1F2 tailnb1f2 biasb vssa vssa sg13_lv_nmos w=0.3u l=20.25u ng=1
XSNb1F2 bottomb enable12 tailnb1f2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb1F3 tailnb1f3 biasb vssa vssa sg13_lv_nmos w=0.6u l=20.25u ng=2
XSNb1F3 bottomb enable13 tailnb1f3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb1F4 tailnb1f4 biasb vssa vssa sg13_lv_nmos w=1.2u l=20.25u ng=4
XSNb1F4 bottomb enable14 tailnb1f4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb2K1 tnb2k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNb2K2 tnb2k2 biasb tnb2k1 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNb2K3 tnb2k3 biasb tnb2k2 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNb2K4 tailnb2 biasb tnb2k3 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XSNb2 bottomb above1 tailnb2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb2F0K1 tnb2f0k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNb2F0K2 tnb2f0k2 biasb tnb2f0k1 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNb2F0K3 tnb2f0k3 biasb tnb2f0k2 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNb2F0K4 tailnb2f0 biasb tnb2f0k3 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XSNb2F0 bottomb enable20 tailnb2f0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb2F1K1 tnb2f1k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XTNb2F1K2 tailnb2f1 biasb tnb2f1k1 vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XSNb2F1 bottomb enable21 tailnb2f1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb2F2 tailnb2f2 biasb vssa vssa sg13_lv_nmos w=0.3u l=10.33u ng=1
XSNb2F2 bottomb enable22 tailnb2f2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb2F3 tailnb2f3 biasb vssa vssa sg13_lv_nmos w=0.6u l=10.33u ng=2
XSNb2F3 bottomb enable23 tailnb2f3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb2F4 tailnb2f4 biasb vssa vssa sg13_lv_nmos w=1.2u l=10.33u ng=4
XSNb2F4 bottomb enable24 tailnb2f4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb3K1 tnb3k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XTNb3K2 tailnb3 biasb tnb3k1 vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XSNb3 bottomb above2 tailnb3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb3F0K1 tnb3f0k1 biasb vssa vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XTNb3F0K2 tailnb3f0 biasb tnb3f0k1 vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XSNb3F0 bottomb enable30 tailnb3f0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb3F1 tailnb3f1 biasb vssa vssa sg13_lv_nmos w=0.3u l=9.08u ng=1
XSNb3F1 bottomb enable31 tailnb3f1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb3F2 tailnb3f2 biasb vssa vssa sg13_lv_nmos w=0.6u l=9.08u ng=2
XSNb3F2 bottomb enable32 tailnb3f2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb3F3 tailnb3f3 biasb vssa vssa sg13_lv_nmos w=1.2u l=9.08u ng=4
XSNb3F3 bottomb enable33 tailnb3f3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNb3F4 tailnb3f4 biasb vssa vssa sg13_lv_nmos w=2.4u l=9.08u ng=8
XSNb3F4 bottomb enable34 tailnb3f4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
* tail links
XMC1 topa vssa topb vdda sg13_lv_pmos w=20u l=0.13u ng=4
XMC2 bottoma vdda bottomb vssa sg13_lv_nmos w=20u l=0.13u ng=4
* common-mode load fed from the tail nodes
XLDaP outp outp topa vdda sg13_lv_pmos w=4u l=2u ng=1
XLDaN outp outp bottoma vssa sg13_lv_nmos w=2.46u l=4.92u ng=1
XLXaP outp outn topa vdda sg13_lv_pmos w=4.88u l=2u ng=1
XLXaN outp outn bottoma vssa sg13_lv_nmos w=3u l=4.92u ng=1
XLDbP outn outn topb vdda sg13_lv_pmos w=4u l=2u ng=1
XLDbN outn outn bottomb vssa sg13_lv_nmos w=2.46u l=4.92u ng=1
XLXbP outn outp topb vdda sg13_lv_pmos w=4.88u l=2u ng=1
XLXbN outn outp bottomb vssa sg13_lv_nmos w=3u l=4.92u ng=1
* code complements and bank enables
XIcoarse0P coarse0_b coarse0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XIcoarse0N coarse0_b coarse0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XIcoarse1P coarse1_b coarse1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XIcoarse1N coarse1_b coarse1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XIfine0P fine0_b fine0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XIfine0N fine0_b fine0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XIfine1P fine1_b fine1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XIfine1N fine1_b fine1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XIfine2P fine2_b fine2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XIfine2N fine2_b fine2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XIfine3P fine3_b fine3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XIfine3N fine3_b fine3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XIfine4P fine4_b fine4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XIfine4N fine4_b fine4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XG0PA nor0 coarse1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XG0PB above0_b coarse0 nor0 vdda sg13_lv_pmos w=2u l=0.13u ng=1
XG0NA above0_b coarse1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XG0NB above0_b coarse0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XG0IP above0 above0_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XG0IN above0 above0_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XG1P above1 coarse1_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XG1N above1 coarse1_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XG1IP above1_b above1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XG1IN above1_b above1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2PA above2_b coarse1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XG2PB above2_b coarse0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XG2NA above2_b coarse1 nand2 vssa sg13_lv_nmos w=1u l=0.13u ng=1
XG2NB nand2 coarse0 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XG2IP above2 above2_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XG2IN above2 above2_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE00PA e00p fine0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE00PB enable00_b above0 e00p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE00NA enable00_b fine0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE00NB enable00_b above0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE10PA e10p fine0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE10PB e10p above0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE10PC enable10_b above1 e10p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE10NA enable10_b fine0 e10n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE10NB e10n above0 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE10NC enable10_b above1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE20PA e20p fine0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE20PB e20p above1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE20PC enable20_b above2 e20p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE20NA enable20_b fine0 e20n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE20NB e20n above1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE20NC enable20_b above2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE30PA enable30_b fine0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE30PB enable30_b above2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE30NA enable30_b fine0 e30n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE30NB e30n above2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE00IP enable00 enable00_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE00IN enable00 enable00_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE10IP enable10 enable10_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE10IN enable10 enable10_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE20IP enable20 enable20_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE20IN enable20 enable20_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE30IP enable30 enable30_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE30IN enable30 enable30_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE01PA e01p fine1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE01PB enable01_b above0 e01p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE01NA enable01_b fine1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE01NB enable01_b above0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE11PA e11p fine1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE11PB e11p above0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE11PC enable11_b above1 e11p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE11NA enable11_b fine1 e11n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE11NB e11n above0 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE11NC enable11_b above1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE21PA e21p fine1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE21PB e21p above1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE21PC enable21_b above2 e21p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE21NA enable21_b fine1 e21n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE21NB e21n above1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE21NC enable21_b above2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE31PA enable31_b fine1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE31PB enable31_b above2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE31NA enable31_b fine1 e31n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE31NB e31n above2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE01IP enable01 enable01_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE01IN enable01 enable01_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE11IP enable11 enable11_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE11IN enable11 enable11_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE21IP enable21 enable21_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE21IN enable21 enable21_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE31IP enable31 enable31_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE31IN enable31 enable31_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE02PA e02p fine2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE02PB enable02_b above0 e02p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE02NA enable02_b fine2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE02NB enable02_b above0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE12PA e12p fine2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE12PB e12p above0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE12PC enable12_b above1 e12p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE12NA enable12_b fine2 e12n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE12NB e12n above0 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE12NC enable12_b above1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE22PA e22p fine2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE22PB e22p above1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE22PC enable22_b above2 e22p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE22NA enable22_b fine2 e22n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE22NB e22n above1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE22NC enable22_b above2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE32PA enable32_b fine2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE32PB enable32_b above2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE32NA enable32_b fine2 e32n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE32NB e32n above2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE02IP enable02 enable02_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE02IN enable02 enable02_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE12IP enable12 enable12_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE12IN enable12 enable12_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE22IP enable22 enable22_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE22IN enable22 enable22_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE32IP enable32 enable32_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE32IN enable32 enable32_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE03PA e03p fine3 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE03PB enable03_b above0 e03p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE03NA enable03_b fine3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE03NB enable03_b above0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE13PA e13p fine3 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE13PB e13p above0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE13PC enable13_b above1 e13p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE13NA enable13_b fine3 e13n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE13NB e13n above0 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE13NC enable13_b above1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE23PA e23p fine3 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE23PB e23p above1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE23PC enable23_b above2 e23p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE23NA enable23_b fine3 e23n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE23NB e23n above1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE23NC enable23_b above2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE33PA enable33_b fine3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE33PB enable33_b above2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE33NA enable33_b fine3 e33n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE33NB e33n above2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE03IP enable03 enable03_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE03IN enable03 enable03_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE13IP enable13 enable13_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE13IN enable13 enable13_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE23IP enable23 enable23_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE23IN enable23 enable23_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE33IP enable33 enable33_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE33IN enable33 enable33_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE04PA e04p fine4 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE04PB enable04_b above0 e04p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE04NA enable04_b fine4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE04NB enable04_b above0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE14PA e14p fine4 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE14PB e14p above0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE14PC enable14_b above1 e14p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE14NA enable14_b fine4 e14n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE14NB e14n above0 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE14NC enable14_b above1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE24PA e24p fine4 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE24PB e24p above1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE24PC enable24_b above2 e24p vdda sg13_lv_pmos w=2u l=0.13u ng=1
XE24NA enable24_b fine4 e24n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE24NB e24n above1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE24NC enable24_b above2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE34PA enable34_b fine4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE34PB enable34_b above2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE34NA enable34_b fine4 e34n vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE34NB e34n above2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XE04IP enable04 enable04_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE04IN enable04 enable04_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE14IP enable14 enable14_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE14IN enable14 enable14_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE24IP enable24 enable24_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE24IN enable24 enable24_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XE34IP enable34 enable34_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XE34IN enable34 enable34_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends gm_cell
