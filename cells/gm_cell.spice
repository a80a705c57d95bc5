* Written by gmc netlist from design/gm_cell.tcl and its gm/ID tables. Do not edit.
.subckt gm_cell inp inn outp outn vtune_n vdda vssa
* half a drives outp, half b drives outn
XM1a biasa inp topa vdda sg13_lv_pmos w=40u l=4u ng=8
XM2a biasa inp bottoma vssa sg13_lv_nmos w=42.72u l=5.66u ng=8
XM3a outp inn topa vdda sg13_lv_pmos w=40u l=4u ng=8
XM4a outp inn bottoma vssa sg13_lv_nmos w=42.72u l=5.66u ng=8
XM5a topa biasa vdda vdda sg13_lv_pmos w=40u l=1u ng=8
XM6a bottoma biasa foota vssa sg13_lv_nmos w=33u l=1u ng=6
XM8a foota vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XM1b biasb inn topb vdda sg13_lv_pmos w=40u l=4u ng=8
XM2b biasb inn bottomb vssa sg13_lv_nmos w=42.72u l=5.66u ng=8
XM3b outn inp topb vdda sg13_lv_pmos w=40u l=4u ng=8
XM4b outn inp bottomb vssa sg13_lv_nmos w=42.72u l=5.66u ng=8
XM5b topb biasb vdda vdda sg13_lv_pmos w=40u l=1u ng=8
XM6b bottomb biasb footb vssa sg13_lv_nmos w=33u l=1u ng=6
XM8b footb vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
* bias capacitor
XCB biasa biasb cap_cmim w=36u l=36u
* tail links
XMC1 topa vssa topb vdda sg13_lv_pmos w=20u l=0.13u ng=4
XMC2 bottoma vdda bottomb vssa sg13_lv_nmos w=20u l=0.13u ng=4
* common-mode load fed from the tail nodes
XLDaP outp outp topa vdda sg13_lv_pmos w=2u l=4u ng=1
XLDaN outp outp bottoma vssa sg13_lv_nmos w=2.14u l=5.66u ng=1
XLXaP outp outn topa vdda sg13_lv_pmos w=2.56u l=4u ng=1
XLXaN outp outn bottoma vssa sg13_lv_nmos w=2.74u l=5.66u ng=1
XLDbP outn outn topb vdda sg13_lv_pmos w=2u l=4u ng=1
XLDbN outn outn bottomb vssa sg13_lv_nmos w=2.14u l=5.66u ng=1
XLXbP outn outp topb vdda sg13_lv_pmos w=2.56u l=4u ng=1
XLXbN outn outp bottomb vssa sg13_lv_nmos w=2.74u l=5.66u ng=1
.ends gm_cell
