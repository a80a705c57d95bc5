* an instance of two fingers, which Magic never writes
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u ng=2 pre_layout=0
.ends pair
