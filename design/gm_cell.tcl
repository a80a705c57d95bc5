# TARGET
# Gm at the tuned point and the code range of the cell rows, as fractions of the target.
gm_s 50e-6
top_ratio 1.15
bottom_ratio 0.87
max_step 0.03

# INVERTERS
# Each half has an input and an output inverter of the same size. The nmos sets the supply
# rejection through its matching, so its area is the design's choice.
inverter_nmos {w 49.2 l 4.92 ng 12}
inverter_pmos {w 80 l 2 ng 16}

# CM LOAD
# The load has the output inverter's lengths at a twentieth of its W/L, so that its share of Gm
# stays the same over the corners and temperature. The cross-coupled inverter is 1.22 times the
# diode-connected one.
load_ratio 20
cross_ratio 1.22

# LINKS
link_nmos {w 20 l 0.13 ng 4}
link_pmos {w 20 l 0.13 ng 4}

# TAIL
# Tail conductance in units of k, where k = 1 is an nmos of W/L 8 and a pmos of W/L 16. Bank 0
# is the bottom segment of 40 steps and five binary fine segments, and the step of each higher
# bank is the given fraction of the conductance at its start.
tail_bottom 0.0094
tail_bottom_steps 40
tail_fractions {0.027 0.028 0.033}
tail_nmos_per_k 8.0
tail_pmos_per_k 16.0
tail_finger 0.3
tail_stack {8 4 4 2}

# LOGIC AND SWITCHES
logic_nmos {w 0.5 l 0.13 ng 1}
logic_pmos {w 1 l 0.13 ng 1}
nor_pmos {w 2 l 0.13 ng 1}
nand_nmos {w 1 l 0.13 ng 1}
switch_overdrive 10.0
max_finger 5.0
min_finger 0.15
