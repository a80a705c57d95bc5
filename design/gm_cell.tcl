# TARGET
# Gm at the tuned point and the code range of the cell rows, as fractions of the target.
gm_s 50e-6
top_ratio 1.15
bottom_ratio 0.87
max_step 0.03
dac_max_step 0.015
cell_devices 40
dac_devices 60

# INVERTERS
# The gate area of each inverter device holds the supply-rejection row through its matching, so
# the tool keeps the area and picks the length, and with it gm/ID, from the candidates.
inverter_area_nmos 242
inverter_area_pmos 160
inverter_lengths_nmos {4 5.66 6.96 8 9.84}
inverter_lengths_pmos {2 2.83 4}
# Supply voltage kept at slow and the top code for M8, M6 and M5 beside the two inverter devices.
headroom_reserve 0.45

# CM LOAD
# The load has the output inverter's lengths at a twentieth of its W/L, so that its share of Gm
# stays the same over the corners and temperature. The cross-coupled inverter is 1.28 times the
# diode-connected one.
load_ratio 20
cross_ratio 1.28

# LINKS AND TAILS
link_nmos {w 20 l 0.13 ng 4}
link_pmos {w 20 l 0.13 ng 4}
tail_pmos {w 40 l 1 ng 8}
# M6 is 33 um wide so that it stays in triode at ss, -40 C and the top code, where 30 um left it
# 0.9 mV into saturation on the extracted cell. It keeps 3.0 mV, and a wider one compresses more.
tail_nmos {w 33 l 1 ng 6}

# BIAS CAPACITOR
# A MIM of about 2 pF between the two bias nodes holds their difference through the 0.3 us of the
# large-signal row, so the tails do not follow a large input. It leaves their common mode free, and
# with it the self-bias loop that settles the common mode of a gyrator pair.
bias_capacitor_side 36

# LINE DEVICE
# M8 is sized for gm_tracking with the threshold matching of a typical kit, 4 mV um, at the weak
# inversion of the fast corner. Its length is the longest whose saturation voltage at slow and the
# top code stays under the limit.
matching_nmos 4e-3
tracking 0.02
tracking_sigmas 3
line_lengths {8 12.5 16}
line_finger 5
line_saturation 0.15

# TUNING DAC
# The coarse bits select one of four diode copies of M8 whose sizes step by the coarse ratio, and
# the fine bits add binary steps to one pmos mirror. The fine base is a little over the range so
# that every coarse carry rises.
coarse_ratio 1.5
diode_multiple 4
fine_carry_margin 0.015
fine_finger {w 1 l 8}
switch_finger 0.5
# The select switches of each diode copy are as wide as its fingers in this ratio, so that at a coarse
# carry the two copies see the same drop and M8's mirror ratio does not jump.
select_finger 0.25
reference_ratio 8
reference_nmos {w 10 l 1 ng 2}
reference_pmos {w 24 l 8 ng 24}
reference_start {w 0.15 l 40 ng 1}
reference_resistor_width 0.5
# The table estimate reads M8's current at the diode's gate voltage about a fifth low at fast against
# the schematic, where M8 sits at a higher foot voltage than the estimate gives, so the resistor is
# made longer by this factor to centre the simulated range.
reference_trim 1.2
decoupling_side 20

# LOGIC
logic_nmos {w 0.5 l 0.13 ng 1}
logic_pmos {w 1 l 0.13 ng 1}
# The nmos inverters take eight fingers of 5.34 um. In twelve fingers of 3.56 um they compressed more,
# gm_large 1.31% against 1.13% at fast and 1.09% against 0.96% at slow and -40 C on the schematic.
max_finger 5.5
min_finger 0.15
# Each inverter device is drawn in four parts of the common-centroid array of its row pair.
inverter_parts 4
