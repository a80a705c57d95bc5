* a dummy on the rail and a finger whose drain and source share the rail
.subckt pair d g s vssa
X0 vssa vssa vssa vssa sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X1 vssa g vssa vssa sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X2 d g s vssa sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
.ends pair
