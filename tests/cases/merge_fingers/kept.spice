* capacitors, passives and a continuation line
.subckt pair d g s b
X0 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u
+ w=5u l=1u pre_layout=0
X1 d s rppd l=10u w=0.5u b=0
X2 d b cap_cmim l=20u w=20u
C0 d g 2.5f
Rfloat0 s 0 1e15
.ends pair
