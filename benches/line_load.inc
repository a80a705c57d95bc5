* Written by gmc netlist from design/gm_cell.tcl and its gm/ID tables. Do not edit.
* Each copy of M8 holds its drain at 0.4 V, near the foot of a half, so that its gate capacitance
* is that of M8 in a cell. Nothing else of a cell reaches the line.
.subckt line_load vtune_n vssa
vfoot foot vssa 0.4
XL1a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL1b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL2a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL2b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL3a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL3b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL4a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL4b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL5a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL5b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL6a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL6b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL7a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL7b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL8a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL8b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL9a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL9b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL10a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL10b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL11a foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
XL11b foot vtune_n vssa vssa sg13_lv_nmos w=75u l=8u ng=15
.ends line_load
