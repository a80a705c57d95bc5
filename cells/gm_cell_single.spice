* Written by gmc netlist from design/gm_cell.tcl and its gm/ID tables. Do not edit.
.subckt gm_cell_single inp inn out vtune_n vdda vssa
XM1a biasa inp topa vdda sg13_lv_pmos w=40u l=4u ng=8
XM2a biasa inp bottoma vssa sg13_lv_nmos w=42.72u l=5.66u ng=8
XM3a out inn topa vdda sg13_lv_pmos w=40u l=4u ng=8
XM4a out inn bottoma vssa sg13_lv_nmos w=42.72u l=5.66u ng=8
XM5a topa biasa vdda vdda sg13_lv_pmos w=40u l=1u ng=8
XM6a bottoma biasa foota vssa sg13_lv_nmos w=33u l=1u ng=6
XM8a foota vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
.ends gm_cell_single
