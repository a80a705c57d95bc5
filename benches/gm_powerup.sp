* gm_cell power-up from a VDDA ramp
.lib cornerMOSlv.lib mos_tt
.include ../cells/gm_cell.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply. Going straight to gmin stepping found the state without current here.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.param ramp=1u

* SUPPLY AND CODE
* The code bits come from VDDA and ramp with it.
vdd vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vcode code 0 0
bcoarse1 coarse1 0 v=v(vdda)*(floor(v(code)/64+1e-3)-2*floor(v(code)/128+1e-3))
bcoarse0 coarse0 0 v=v(vdda)*(floor(v(code)/32+1e-3)-2*floor(v(code)/64+1e-3))
bfine4 fine4 0 v=v(vdda)*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))
bfine3 fine3 0 v=v(vdda)*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
bfine2 fine2 0 v=v(vdda)*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bfine1 fine1 0 v=v(vdda)*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bfine0 fine0 0 v=v(vdda)*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))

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
xdut inp inn outp outn coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda 0 gm_cell
vshort outp short 0
rshort short outn 1m
cloadp outp 0 1p
cloadn outn 0 1p

.control
* CODE NEAREST TARGET
* Gm rises with the code, so a binary search finds the last code at or under the target.
let target = 50
let code = 0
let bit = 64
while bit ge 1
  let trial = code + bit
  alter vcode dc = trial
  ac lin 1 1meg 1meg
  let trial_gm = abs(i(vshort)) * 1e6
  set trial_gm = "$&trial_gm"
  destroy
  if $trial_gm le target
    let code = trial
  end
  let bit = floor(bit / 2)
end
alter vcode dc = code
ac lin 1 1meg 1meg
let low_gm = abs(i(vshort)) * 1e6
set low_gm = "$&low_gm"
destroy
let target_code = code
if code lt 127
  alter vcode dc = code + 1
  ac lin 1 1meg 1meg
  let high_gm = abs(i(vshort)) * 1e6
  set high_gm = "$&high_gm"
  destroy
  if abs($high_gm - target) lt abs($low_gm - target)
    let target_code = code + 1
  end
end
alter vcode dc = target_code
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
set common_op = "$&common_op"
set supply_op = "$&supply_op"
destroy
if $supply_op le 0
  echo "Error: the operating point draws no supply current"
  quit 1
end

* RAMPS
* The settled state is the mean over the last 10 us of each transient, so that a single step of
* the solver's current noise cannot stand for the state.
* The fast ramp needs a maximum step of 10 ns. With longer steps the solver failed on the
* tail nodes, which swing beyond the rails while VDDA rises.
tran 100n 101u 0 10n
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
alterparam ramp = 100u
reset
alter vcode dc = $code_value
alter rdrivep = 1e15
alter rdriven = 1e15
alter rshort = 1e15
alter rwirep = 1m
alter rwiren = 1m
tran 100n 200u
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
