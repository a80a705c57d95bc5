* gm_cell power-up from a VDDA ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply. Going straight to gmin stepping found the state without current here.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.param ramp=1u

* SUPPLY AND CODE
* The code bits come from VDDA and ramp with it.
* The fast ramp is drawn in a hundred equal segments. Each corner is a breakpoint, so the
* solver crosses the rise in steps of at most a hundredth of the ramp and may lengthen them once
* VDDA is flat.
vdd vdda 0 dc {vdd} pwl(
+ 0 0 {0.01*ramp} {0.01*vdd} {0.02*ramp} {0.02*vdd} {0.03*ramp} {0.03*vdd} {0.04*ramp} {0.04*vdd}
+ {0.05*ramp} {0.05*vdd} {0.06*ramp} {0.06*vdd} {0.07*ramp} {0.07*vdd} {0.08*ramp} {0.08*vdd} {0.09*ramp} {0.09*vdd}
+ {0.1*ramp} {0.1*vdd} {0.11*ramp} {0.11*vdd} {0.12*ramp} {0.12*vdd} {0.13*ramp} {0.13*vdd} {0.14*ramp} {0.14*vdd}
+ {0.15*ramp} {0.15*vdd} {0.16*ramp} {0.16*vdd} {0.17*ramp} {0.17*vdd} {0.18*ramp} {0.18*vdd} {0.19*ramp} {0.19*vdd}
+ {0.2*ramp} {0.2*vdd} {0.21*ramp} {0.21*vdd} {0.22*ramp} {0.22*vdd} {0.23*ramp} {0.23*vdd} {0.24*ramp} {0.24*vdd}
+ {0.25*ramp} {0.25*vdd} {0.26*ramp} {0.26*vdd} {0.27*ramp} {0.27*vdd} {0.28*ramp} {0.28*vdd} {0.29*ramp} {0.29*vdd}
+ {0.3*ramp} {0.3*vdd} {0.31*ramp} {0.31*vdd} {0.32*ramp} {0.32*vdd} {0.33*ramp} {0.33*vdd} {0.34*ramp} {0.34*vdd}
+ {0.35*ramp} {0.35*vdd} {0.36*ramp} {0.36*vdd} {0.37*ramp} {0.37*vdd} {0.38*ramp} {0.38*vdd} {0.39*ramp} {0.39*vdd}
+ {0.4*ramp} {0.4*vdd} {0.41*ramp} {0.41*vdd} {0.42*ramp} {0.42*vdd} {0.43*ramp} {0.43*vdd} {0.44*ramp} {0.44*vdd}
+ {0.45*ramp} {0.45*vdd} {0.46*ramp} {0.46*vdd} {0.47*ramp} {0.47*vdd} {0.48*ramp} {0.48*vdd} {0.49*ramp} {0.49*vdd}
+ {0.5*ramp} {0.5*vdd} {0.51*ramp} {0.51*vdd} {0.52*ramp} {0.52*vdd} {0.53*ramp} {0.53*vdd} {0.54*ramp} {0.54*vdd}
+ {0.55*ramp} {0.55*vdd} {0.56*ramp} {0.56*vdd} {0.57*ramp} {0.57*vdd} {0.58*ramp} {0.58*vdd} {0.59*ramp} {0.59*vdd}
+ {0.6*ramp} {0.6*vdd} {0.61*ramp} {0.61*vdd} {0.62*ramp} {0.62*vdd} {0.63*ramp} {0.63*vdd} {0.64*ramp} {0.64*vdd}
+ {0.65*ramp} {0.65*vdd} {0.66*ramp} {0.66*vdd} {0.67*ramp} {0.67*vdd} {0.68*ramp} {0.68*vdd} {0.69*ramp} {0.69*vdd}
+ {0.7*ramp} {0.7*vdd} {0.71*ramp} {0.71*vdd} {0.72*ramp} {0.72*vdd} {0.73*ramp} {0.73*vdd} {0.74*ramp} {0.74*vdd}
+ {0.75*ramp} {0.75*vdd} {0.76*ramp} {0.76*vdd} {0.77*ramp} {0.77*vdd} {0.78*ramp} {0.78*vdd} {0.79*ramp} {0.79*vdd}
+ {0.8*ramp} {0.8*vdd} {0.81*ramp} {0.81*vdd} {0.82*ramp} {0.82*vdd} {0.83*ramp} {0.83*vdd} {0.84*ramp} {0.84*vdd}
+ {0.85*ramp} {0.85*vdd} {0.86*ramp} {0.86*vdd} {0.87*ramp} {0.87*vdd} {0.88*ramp} {0.88*vdd} {0.89*ramp} {0.89*vdd}
+ {0.9*ramp} {0.9*vdd} {0.91*ramp} {0.91*vdd} {0.92*ramp} {0.92*vdd} {0.93*ramp} {0.93*vdd} {0.94*ramp} {0.94*vdd}
+ {0.95*ramp} {0.95*vdd} {0.96*ramp} {0.96*vdd} {0.97*ramp} {0.97*vdd} {0.98*ramp} {0.98*vdd} {0.99*ramp} {0.99*vdd}
+ {1*ramp} {1*vdd})
vcode code 0 0
@RAMPED_CODE_SOURCES@
xdac @CODE_PINS@ vtune_n vdda 0 tune_dac

* CELL
* Resistors of 1 mohm and 1e15 ohm switch the cell from the code search, with shorted outputs
* and driven inputs, to the resistor wiring of the power-up (inp to outn, inn to outp).
vdiff diff 0 dc 0 ac 1
* Two linear sources form the mean. A behavioural source failed to converge at the hot fast crossing.
ecommonp common half outp 0 0.5
ecommonn half 0 outn 0 0.5
einp drivep common diff 0 0.5
einn driven common diff 0 -0.5
rdrivep drivep inp 1m
rdriven driven inn 1m
rwirep inp outn 1e15
rwiren inn outp 1e15
xdut inp inn outp outn vtune_n vdda 0 gm_cell
vshort outp short 0
rshort short outn 1m
cloadp outp 0 1p
cloadn outn 0 1p

* LINE LOAD
* The gates of M8 in eleven more cells give the line the load of the twelve cells that share it
* in the filter and the tuner.
.include ../benches/line_load.inc
xlineload vtune_n 0 line_load

.control
let target = @TARGET_US@
let search_ports = 0
.endc
.include ../benches/code_search.inc
.control
set code_value = "$&target_code"

* OPERATING POINT
alter rdrivep = 1e15
alter rdriven = 1e15
alter rshort = 1e15
alter rwirep = 1m
alter rwiren = 1m
op
let common_op = (v(outp) + v(outn)) / 2
let supply_op = -i(vdd)
let supply_level = v(vdda)
set common_op = "$&common_op"
set supply_op = "$&supply_op"
set supply_level = "$&supply_level"
destroy
if $supply_op le 0
  echo "Error: the operating point draws no supply current"
  quit 1
end

* RAMPS
* The settled state is the mean over the last 10 us of each transient, so that a single step of
* the solver's current noise cannot stand for the state.
* The fast ramp needs steps of at most 10 ns while VDDA rises, which the breakpoints give. With
* longer steps there the thermometer cell's solver failed on the tail nodes, which swing beyond the
* rails. After the ramp the lean cell takes steps of up to 1 us, which moved the settled current by
* under 0.005% against steps of 100 ns and cut the run by a third.
tran 100n 101u 0 1u
* A transient that gives up early still fills its window through linearize, so its end is checked.
let end_time = time[length(time) - 1]
if end_time lt 100.9u
  echo "Error: the transient of the fast ramp stopped at $&end_time s"
  quit 1
end
linearize v(outp) v(outn) i(vdd)
let window = time ge 91u
let common = (v(outp) + v(outn)) / 2
let fast_cm_error_pct = 100 * abs(mean(common * window) / mean(window) - $common_op) / $common_op
let fast_current_error_pct = 100 * abs(mean(-i(vdd) * window) / mean(window) - $supply_op) / $supply_op
let samples = mean(window) * length(window)
set fast_cm_error_pct = "$&fast_cm_error_pct"
set fast_current_error_pct = "$&fast_current_error_pct"
set fast_samples = "$&samples"
destroy
* The slow ramp is one straight segment. The solver shortens its step after every corner, so the
* hundred corners of the fast ramp would more than double the points of this transient.
reset
alter vdd pwl = [ 0 0 100u $supply_level ]
alter vcode dc = $code_value
alter rdrivep = 1e15
alter rdriven = 1e15
alter rshort = 1e15
alter rwirep = 1m
alter rwiren = 1m
* The slow ramp moves VDDA by 12 mV a microsecond, so steps of up to 1 us follow it.
tran 100n 200u 0 1u
let end_time = time[length(time) - 1]
if end_time lt 199.9u
  echo "Error: the transient of the slow ramp stopped at $&end_time s"
  quit 1
end
linearize v(outp) v(outn) i(vdd)
let window = time ge 190u
let common = (v(outp) + v(outn)) / 2
let slow_cm_error_pct = 100 * abs(mean(common * window) / mean(window) - $common_op) / $common_op
let slow_current_error_pct = 100 * abs(mean(-i(vdd) * window) / mean(window) - $supply_op) / $supply_op
let samples = mean(window) * length(window)
if $fast_samples lt 5 or samples lt 5
  echo "Error: a transient ended before its settling window"
  quit 1
end

* FIGURES
let powerup_cm_error_pct = max($fast_cm_error_pct, slow_cm_error_pct)
let powerup_current_error_pct = max($fast_current_error_pct, slow_current_error_pct)
echo "target_code = $code_value"
echo "fast_cm_error_pct = $fast_cm_error_pct"
echo "slow_cm_error_pct = $&slow_cm_error_pct"
echo "fast_current_error_pct = $fast_current_error_pct"
echo "slow_current_error_pct = $&slow_current_error_pct"
echo "powerup_cm_error_pct = $&powerup_cm_error_pct"
echo "powerup_current_error_pct = $&powerup_current_error_pct"
.endc
.end
