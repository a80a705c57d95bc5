* Written by gmc netlist from design/gm_cell.tcl and design/benches/tune_dac_settling.sp. Do not edit.
* gm_cell Gm after a code change of tune_dac, against its settled value
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply and begins with gmin stepping.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.option reltol=1e-4 noopiter gminfactor=2.5
* The trapezoidal rule rang from point to point in the code buffers after a code change and moved
* the short-circuit current by 1%, so the transients use Gear integration.
.option method=gear
* The one-step change goes from step_code to the next code and back. The rows set it to the bottom
* code at fast and to the code under the top one at slow.
.param step_code=0

* SUPPLY AND CODE
vdd vdda 0 dc {vdd}
vcode code 0 0
bcoarse1 coarse1 0 v={vdd}*(floor(v(code)/128+1e-3)-2*floor(v(code)/256+1e-3))
bcoarse0 coarse0 0 v={vdd}*(floor(v(code)/64+1e-3)-2*floor(v(code)/128+1e-3))
bfine5 fine5 0 v={vdd}*(floor(v(code)/32+1e-3)-2*floor(v(code)/64+1e-3))
bfine4 fine4 0 v={vdd}*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))
bfine3 fine3 0 v={vdd}*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
bfine2 fine2 0 v={vdd}*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bfine1 fine1 0 v={vdd}*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bfine0 fine0 0 v={vdd}*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
xdac coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 vtune_n vdda 0 tune_dac
vstep_code step_code 0 dc {step_code}

* REPLICA WITH SHORTED OUTPUTS
* The inputs first follow the output common mode through an ideal buffer, to find its level at
* the new code. The transient then holds them at that level through vhold, since the buffer
* closes a common-mode loop of no delay around the cell that oscillates in a transient.
* At 10 mV the bias nodes of the two halves part by 0.4 V, so the input is a small one of 2 mV.
vdiff diff 0 dc 2m
ecommonp common half outp 0 0.5
ecommonn half hold outn 0 0.5
vhold hold 0 dc 0
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xdut inp inn outp outn vtune_n vdda 0 gm_cell
vshort outp outn 0

* LINE LOAD
* The gates of M8 in eleven more cells give the line the load of the twelve cells that share it
* in the filter and the tuner.
.include ../benches/line_load.inc
xlineload vtune_n 0 line_load

.control
* The window of 20 us is over twice the longest time to the band seen at any corner, so that
* the time is decided within it. Steps of at most 50 ns read the error at the end of settling within
* 0.01% of steps of 20 ns.
let window = 20u
let change = 10n
let band_pct = 0.1
op
let step_from = floor(v(step_code) + 0.5)
set step_text = "$&step_from"
destroy
let step_from = $step_text

* CODE CHANGES
* The coarse carry between codes 127 and 128 switches every bit, and one step switches the
* lowest bit alone.
let starts = vector(4)
let ends = vector(4)
let starts[0] = 127
let ends[0] = 128
let starts[1] = 128
let ends[1] = 127
let starts[2] = step_from
let ends[2] = step_from + 1
let starts[3] = step_from + 1
let ends[3] = step_from
let errors = vector(4)
let settled_times = vector(4)
let index = 0
while index lt 4

  * SETTLED VALUE
  * Gm at the new code from its own operating point, inputs following the outputs.
  alter ecommonp gain = 0.5
  alter ecommonn gain = 0.5
  alter vhold dc = 0
  alter vcode dc = ends[index]
  let settled_current = 0
  op
  let level = v(common)
  let settled_current = i(vshort)
  set level_text = "$&level"
  set settled_text = "$&settled_current"
  destroy
  if abs($settled_text) le 0
    echo "Error: the replica gave no output current at the new code"
    quit 1
  end

  * TRANSIENT
  * The inputs are held at the new code's level, and the code steps 10 ns after the start.
  alter ecommonp gain = 0
  alter ecommonn gain = 0
  alter vhold dc = $level_text
  let start_code = starts[index]
  let end_code = ends[index]
  set start_text = "$&start_code"
  set end_text = "$&end_code"
  alter vcode dc = $start_text
  alter vcode pwl = [ 0 $start_text 10n $start_text 11n $end_text ]
  let reading = 1e30
  tran 10n $&window 0 50n
  let error_pct = 100 * (i(vshort) / $settled_text - 1)
  * The settling phase of the tuning loop is 7 us from the change. The self-bias loop of the replica
  * settles with the cell's low-frequency doublet, about 6 us to 0.1% at slow after a coarse carry.
  meas tran reading find error_pct at=7.01u
  let outside = abs(error_pct) gt band_pct
  let last = length(time) - 1
  if outside[last] gt 0
    echo "Error: Gm after the change from code $start_text to $end_text is outside the band at the end of the window"
    quit 1
  end
  let last_outside = vecmax(time * outside) - change
  set reading_text = "$&reading"
  set last_text = "$&last_outside"
  destroy
  if abs($reading_text) ge 1e30
    echo "Error: the transient gave no Gm at the end of settling"
    quit 1
  end
  alter vcode pwl = [ 0 0 ]
  let errors[index] = abs($reading_text)
  let settled_times[index] = $last_text
  echo "change from $start_text to $end_text: error $reading_text % at the end of settling, in the band after $last_text s"
  let index = index + 1
end

* FIGURES
let settling_error_pct = vecmax(errors)
let settling_time_us = 1e6 * vecmax(settled_times)
echo "settling_error_pct = $&settling_error_pct"
echo "settling_time_us = $&settling_time_us"
.endc
.end
