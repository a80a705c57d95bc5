# FILTER
order 5
ripple_db 0.5
stopband_ratio 1.6
ripple_edge_hz 1.382e6

# SPECIFICATION BANDS
ripple_from_hz 10e3
ripple_to_hz 1.3e6
edge_below_hz 2e6
stopband_from_hz 2.5e6
stopband_to_hz 20e6

# TRANSCONDUCTOR
# The node loss stays 0 until the cell characterisation gives it, and so do the pin
# capacitances per side.
kit ihp-sg13g2
gm_s 50e-6
node_loss 0
input_capacitance_f 0
output_capacitance_f 0
# Each output drives 1 pF, the load of the filter's benches.
load_capacitance_f 1e-12
# The cell's Gm lags as if delayed, and the delay stays 0 until the characterisation gives it.
# gmc netlist builds the filter from the measured cell of every corner and keeps the better of lead
# resistors and fitted element values, which may carry lead resistors for a share of the lag. The fit
# holds the stopband 2 dB over the stopband_attenuation row, since best reads it at slow 0.66 dB under
# the measured cells.
excess_delay_s 0
compensation fitted
fit_stopband_db 52
code_step 0.025

# TUNING
# Twelve cycles of the 24 MHz reference and two unit capacitors give k = 2.17.
clock_hz 24e6
integration_cycles 12
replica_units 2
