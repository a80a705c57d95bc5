* two fingers of XM1 drawn with d and s the other way, and a pmos finger that no schematic device matches
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 s g d b sg13_lv_nmos ad=3p pd=8u as=7p ps=12u w=5u l=1u pre_layout=0
X2 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
.ends pair
