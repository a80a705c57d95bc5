* a subcircuit without a MOS finger
.subckt pair d g s b
C0 d s 1f
.ends pair
