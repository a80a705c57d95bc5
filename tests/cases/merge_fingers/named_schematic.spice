* the schematic of the named case
.subckt pair d g s b
XM1 s g d b sg13_lv_nmos w=10u l=1u ng=2
XM2 d g s b sg13_lv_pmos w=5u l=2u ng=1
.ends pair
