* a capacitor whose value is no number
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
C0 d s one_femto
.ends pair
