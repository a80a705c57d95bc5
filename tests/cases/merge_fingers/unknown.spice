* an element of a kind the merge does not read
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
T0 d 0 s 0 z0=50 td=1n
.ends pair
