* two fingers of one device, the second turned about
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 s g d b sg13_lv_nmos ad=3p pd=8u as=7p ps=12u w=5u l=1u pre_layout=0
C0 d s 1f
.ends pair
