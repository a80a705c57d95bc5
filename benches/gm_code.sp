* Written by gmc netlist from design/gm_cell.tcl and design/benches/gm_code.sp. Do not edit.
* gm_cell transconductance against code, and large-signal Gm and gain at the code nearest target
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply and works to a tighter relative tolerance.
* The first Newton pass from the initial guess fails here and ngspice falls back to gmin stepping,
* so the deck starts with gmin stepping.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
* Each of the 256 AC analyses finds its operating point by gmin stepping from the start. Steps of
* up to a factor of 20 in gmin, against the default 10, took a third fewer iterations at every
* corner and reached the same Gm at every code. Factors of 15 and 25 were slower at some corners.
.option reltol=1e-4 noopiter gminfactor=20

* SUPPLY AND CODE
vdd vdda 0 dc {vdd} ac 0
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

* CELL WITH SHORTED OUTPUTS
* The inputs follow the output common mode through an ideal buffer. Referred to outp alone,
* their gate current would flow through the short and read as an output current.
vdiff diff 0 dc 0 ac 1
* Two linear sources form the mean. A behavioural source failed to converge at the hot fast crossing.
ecommonp common half outp 0 0.5
ecommonn half 0 outn 0 0.5
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xdut inp inn outp outn vtune_n vdda 0 gm_cell
vshort outp short 0
* The short opens to 1e15 ohm for the open-loop gain.
rshort short outn 1m
* With the inputs on an ideal copy of the output common mode, the cell's own capacitance alone left
* that loop unstable, and in a transient the common mode swung off the operating point within
* 0.5 us. A load of 1 pF a side holds it, and the shorted outputs carry no signal across it.
cloadp outp 0 1p
cloadn outn 0 1p

* LINE LOAD
* The gates of M8 in eleven more cells give the line the load of the twelve cells that share it
* in the filter and the tuner.
.include ../benches/line_load.inc
xlineload vtune_n 0 line_load

.control
let target = 50
let low = 0.87 * target
let high = 1.15 * target

* GM AT EVERY CODE
* Gm is read at 1 MHz, in the filter's band, from an AC analysis at each code.
let gm = vector(256) * 0
let code = 0
while code lt 256
  alter vcode dc = code
  ac lin 1 1meg 1meg
  let code_gm = abs(i(vshort)) * 1e6
  set code_gm = "$&code_gm"
  destroy
  let gm[code] = $code_gm
  let code = code + 1
end
if vecmin(gm) le 0
  echo "Error: a code gave no Gm"
  quit 1
end

* STEPS
let lower = gm[0,254]
let upper = gm[1,255]
let worst_step_ratio = vecmin(upper / lower)
let monotonic = 1
if vecmin(upper - lower) le 0
  let monotonic = 0
end
let inside = (gm ge low) * (gm le high)
let window_codes = mean(inside) * length(inside)
let near = ((inside[0,254] + inside[1,255]) gt 0)
let step_pct = 100 * (upper - lower) / lower
let max_step_pct = vecmax(step_pct * near - 1e9 * (1 - near))

* NEAREST CODE
let target_code = 0
let code = 1
while code lt 256
  if abs(gm[code] - target) lt abs(gm[target_code] - target)
    let target_code = code
  end
  let code = code + 1
end

* FIGURES
let gm_top_us = gm[255]
let gm_bottom_us = gm[0]
echo "gm_top_us = $&gm_top_us"
echo "gm_bottom_us = $&gm_bottom_us"
echo "monotonic = $&monotonic"
echo "worst_step_ratio = $&worst_step_ratio"
echo "window_codes = $&window_codes"
echo "target_code = $&target_code"
if window_codes gt 0
  echo "max_step_pct = $&max_step_pct"
end

* CODE NEAREST TARGET
* The scan has found the code nearest target, so the large-signal and gain figures need no search.
alter vcode dc = target_code

* LOW-FREQUENCY STEP
* The self-bias loop raises Gm below about 100 kHz, so Gm at 10 kHz is read against Gm at 1 MHz.
ac dec 1 10k 1meg
let short_current = abs(i(vshort))
let low_frequency_step_pct = 100 * (short_current[0] / short_current[2] - 1)
set step_text = "$&low_frequency_step_pct"
destroy
echo "low_frequency_step_pct = $step_text"

* OPEN-LOOP GAIN
alter rshort = 1e15
ac lin 1 10 10
* A negative net conductance makes the open outputs latch, and the balanced operating point then
* gives a negative real gain, which must not pass as a high one.
let gain = abs(v(outp) - v(outn))
if real(v(outp) - v(outn)) le 0
  echo "Error: the open-loop gain is not positive"
  quit 1
end
let gain_db = 20 * log10(gain)
set gain_db = "$&gain_db"
destroy
echo "gain_db = $gain_db"
alter rshort = 1m

* CHORD TRANSCONDUCTANCE
* The replica integrates a constant input for about 0.3 us, so Gm is the output current 0.3 us after
* steps to +15 mV and -15 mV over 30 mV. Steps of +-0.5 mV with the same transient settings give the
* small-signal Gm, so that the ratio carries no error of the time step.
let chords = vector(2)
let steps = vector(2)
let steps[0] = 0.5m
let steps[1] = 15m
let index = 0
while index lt 2
  let step = steps[index]
  alter vdiff pwl = [ 0 0 10n $&step ]
  tran 1n 300n 0 1n
  let plus = i(vshort)[length(i(vshort)) - 1]
  set plus = "$&plus"
  destroy
  let step = steps[index]
  alter vdiff pwl = [ 0 0 10n -$&step ]
  tran 1n 300n 0 1n
  let minus = i(vshort)[length(i(vshort)) - 1]
  set minus = "$&minus"
  destroy
  let chords[index] = ($plus - $minus) / (2 * steps[index])
  let index = index + 1
end
if chords[0] le 0
  echo "Error: no small-signal Gm"
  quit 1
end
let large_signal_error_pct = 100 * abs(1 - chords[1] / chords[0])
let gm_small_us = chords[0] * 1e6
let gm_large_us = chords[1] * 1e6
echo "gm_small_us = $&gm_small_us"
echo "gm_large_us = $&gm_large_us"
echo "large_signal_error_pct = $&large_signal_error_pct"
.endc
.end
