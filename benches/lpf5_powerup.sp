* lpf5 power-up from a VDDA ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.include ../cells/lpf5.spice
.param vdd=1.2
* Plain Newton from zero fails on the filter, so noopiter goes straight to gmin stepping, which
* converges at every corner with its default steps. noinit keeps the 1,300 starting voltages of each
* transient out of the log.
.option reltol=1e-4 noopiter noinit
.param ramp=1u

* SUPPLY AND CODE
* The code is held at 128, the first trial of the tuning loop. Its bits come from VDDA and ramp
* with it, and tune_dac sets the line from them.
* The ramp is drawn in a hundred equal segments. Each corner is a breakpoint, so the solver crosses
* the rise in steps of at most a hundredth of the ramp and may lengthen them once VDDA is flat.
* ngspice notes that the dc value of vdd serves the operating point. Each transient still starts
* from its own solution at 0 V.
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
vcode code 0 128
bcoarse1 coarse1 0 v=v(vdda)*(floor(v(code)/128+1e-3)-2*floor(v(code)/256+1e-3))
bcoarse0 coarse0 0 v=v(vdda)*(floor(v(code)/64+1e-3)-2*floor(v(code)/128+1e-3))
bfine5 fine5 0 v=v(vdda)*(floor(v(code)/32+1e-3)-2*floor(v(code)/64+1e-3))
bfine4 fine4 0 v=v(vdda)*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))
bfine3 fine3 0 v=v(vdda)*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
bfine2 fine2 0 v=v(vdda)*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bfine1 fine1 0 v=v(vdda)*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bfine0 fine0 0 v=v(vdda)*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
xdac coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 vtune_n vdda 0 tune_dac

* FILTER
* The inputs sit on the filter's own common-mode reference.
vdiff diff 0 dc 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5
xdut inp inn outp outn vtune_n vcm vdda 0 lpf5
cloadp outp 0 1p
cloadn outn 0 1p

.control
* OPERATING POINT
* Only the judged nodes and the supply current are kept, as the filter has 1,300 node voltages.
save v(vcm) v(xdut.n1p) v(xdut.n1n) v(xdut.l2p) v(xdut.l2n) v(xdut.n3p) v(xdut.n3n) v(xdut.l4p) v(xdut.l4n) v(outp) v(outn) i(vdd)
op
let supply_op = -i(vdd)
let reference_op = v(vcm)
let n1_op = (v(xdut.n1p) + v(xdut.n1n)) / 2
let l2_op = (v(xdut.l2p) + v(xdut.l2n)) / 2
let n3_op = (v(xdut.n3p) + v(xdut.n3n)) / 2
let l4_op = (v(xdut.l4p) + v(xdut.l4n)) / 2
let output_op = (v(outp) + v(outn)) / 2
set supply_op = "$&supply_op"
set reference_op = "$&reference_op"
set n1_op = "$&n1_op"
set l2_op = "$&l2_op"
set n3_op = "$&n3_op"
set l4_op = "$&l4_op"
set output_op = "$&output_op"
destroy
if $supply_op le 0
  echo "Error: the operating point draws no supply current"
  quit 1
end

* RAMPS
* The settled state is the mean over the last 10 us of each transient, so that a single step of
* the solver's current noise cannot stand for the state.
* Steps of at most 2 us after the ramp put at least five solutions in that window. The limits of
* gm_powerup, 100 ns on the fast ramp and 1 us on the slow one, move no figure by more than 0.005%
* and take half as long again.
tran 100n 101u 0 2u
* A transient that gives up early still fills its window through linearize, so its end is checked.
let end_time = time[length(time) - 1]
if end_time lt 100.9u
  echo "Error: the transient of the fast ramp stopped at $&end_time s"
  quit 1
end
linearize v(vcm) v(xdut.n1p) v(xdut.n1n) v(xdut.l2p) v(xdut.l2n) v(xdut.n3p) v(xdut.n3n) v(xdut.l4p) v(xdut.l4n) v(outp) v(outn) i(vdd)
let window = time ge 91u
let samples = mean(window) * length(window)
let reference_error = abs(mean(v(vcm) * window) / mean(window) - $reference_op) / $reference_op
let n1_error = abs(mean((v(xdut.n1p) + v(xdut.n1n)) / 2 * window) / mean(window) - $n1_op) / $n1_op
let l2_error = abs(mean((v(xdut.l2p) + v(xdut.l2n)) / 2 * window) / mean(window) - $l2_op) / $l2_op
let n3_error = abs(mean((v(xdut.n3p) + v(xdut.n3n)) / 2 * window) / mean(window) - $n3_op) / $n3_op
let l4_error = abs(mean((v(xdut.l4p) + v(xdut.l4n)) / 2 * window) / mean(window) - $l4_op) / $l4_op
let output_error = abs(mean((v(outp) + v(outn)) / 2 * window) / mean(window) - $output_op) / $output_op
let fast_cm_error_pct = 100 * max(max(max(reference_error, n1_error), max(l2_error, n3_error)), max(l4_error, output_error))
let fast_current_error_pct = 100 * abs(mean(-i(vdd) * window) / mean(window) - $supply_op) / $supply_op
set fast_cm_error_pct = "$&fast_cm_error_pct"
set fast_current_error_pct = "$&fast_current_error_pct"
set fast_samples = "$&samples"
destroy
alterparam ramp = 100u
reset
tran 100n 200u 0 2u
let end_time = time[length(time) - 1]
if end_time lt 199.9u
  echo "Error: the transient of the slow ramp stopped at $&end_time s"
  quit 1
end
linearize v(vcm) v(xdut.n1p) v(xdut.n1n) v(xdut.l2p) v(xdut.l2n) v(xdut.n3p) v(xdut.n3n) v(xdut.l4p) v(xdut.l4n) v(outp) v(outn) i(vdd)
let window = time ge 190u
let samples = mean(window) * length(window)
let reference_error = abs(mean(v(vcm) * window) / mean(window) - $reference_op) / $reference_op
let n1_error = abs(mean((v(xdut.n1p) + v(xdut.n1n)) / 2 * window) / mean(window) - $n1_op) / $n1_op
let l2_error = abs(mean((v(xdut.l2p) + v(xdut.l2n)) / 2 * window) / mean(window) - $l2_op) / $l2_op
let n3_error = abs(mean((v(xdut.n3p) + v(xdut.n3n)) / 2 * window) / mean(window) - $n3_op) / $n3_op
let l4_error = abs(mean((v(xdut.l4p) + v(xdut.l4n)) / 2 * window) / mean(window) - $l4_op) / $l4_op
let output_error = abs(mean((v(outp) + v(outn)) / 2 * window) / mean(window) - $output_op) / $output_op
let slow_cm_error_pct = 100 * max(max(max(reference_error, n1_error), max(l2_error, n3_error)), max(l4_error, output_error))
let slow_current_error_pct = 100 * abs(mean(-i(vdd) * window) / mean(window) - $supply_op) / $supply_op
if $fast_samples lt 5 or samples lt 5
  echo "Error: a transient ended before its settling window"
  quit 1
end

* FIGURES
let powerup_cm_error_pct = max($fast_cm_error_pct, slow_cm_error_pct)
let powerup_current_error_pct = max($fast_current_error_pct, slow_current_error_pct)
echo "fast_cm_error_pct = $fast_cm_error_pct"
echo "slow_cm_error_pct = $&slow_cm_error_pct"
echo "fast_current_error_pct = $fast_current_error_pct"
echo "slow_current_error_pct = $&slow_current_error_pct"
echo "powerup_cm_error_pct = $&powerup_cm_error_pct"
echo "powerup_current_error_pct = $&powerup_current_error_pct"
.endc
.end
