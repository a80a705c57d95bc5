* a finger without its width
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=1u pre_layout=0
.ends pair
