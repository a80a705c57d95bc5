* Written by gmc netlist from design/gm_cell.tcl and design/benches/tune_dac_code.sp. Do not edit.
* gm_cell Gm against the code of tune_dac at every code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply and begins with gmin stepping.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
* One mismatch sample in 30 lost a point of the sweep after the default 50 iterations and every
* fallback, and found it within 200.
.option reltol=1e-4 noopiter gminfactor=2.5 itl2=200

* CODE SWEEP
* An operating point of its own at each code costs several times a point of a sweep, which starts
* from the last one, so Gm is read at DC from a sweep. Each code is held for two points, with the
* input at +2 mV and then -2 mV. The codes follow the Gray sequence, so that one code bit changes
* between codes and few switches in tune_dac change state.
.func gray(index, weight) {weight * (floor((index + weight) / (2 * weight) + 1e-3) - 2 * floor((index + weight) / (4 * weight) + 1e-3))}
.func sequence(step) {floor(step / 2 + 1e-3)}
vstep step 0 0
bcode code 0 v=gray(sequence(v(step)), 1) + gray(sequence(v(step)), 2) + gray(sequence(v(step)), 4)
+ + gray(sequence(v(step)), 8) + gray(sequence(v(step)), 16) + gray(sequence(v(step)), 32)
+ + gray(sequence(v(step)), 64) + gray(sequence(v(step)), 128)
bdiff diff 0 v=(v(step) - 2 * sequence(v(step)) > 0.5) ? -2m : 2m

* SUPPLY AND CODE
vdd vdda 0 dc {vdd}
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
ecommonp common half outp 0 0.5
ecommonn half 0 outn 0 0.5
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
dc vstep 0 511 1

* GM AT EVERY CODE
* Gm is the chord of the short-circuit current over the two inputs of a code, at DC. Each code must
* appear once, on two points with inputs of opposite sign.
let codes = floor(v(code) + 0.5)
let currents = i(vshort)
let inputs = v(diff)
let count = length(codes)
set count_text = "$&count"
if count ne 512
  echo "Error: the sweep gave $count_text points, not 512"
  quit 1
end
let gm = vector(256) * 0
let seen = vector(256) * 0
let pair = 0
while pair lt 256
  let first = 2 * pair
  let second = first + 1
  let code = codes[first]
  if codes[second] ne code
    echo "Error: the two points of pair $&pair carry different codes"
    quit 1
  end
  if inputs[first] * inputs[second] ge 0
    echo "Error: the two points of code $&code do not have inputs of opposite sign"
    quit 1
  end
  let gm[code] = 1e6 * abs((currents[first] - currents[second]) / (inputs[first] - inputs[second]))
  let seen[code] = seen[code] + 1
  let pair = pair + 1
end
if vecmin(seen) lt 1
  echo "Error: a code was not swept"
  quit 1
end
if vecmax(seen) gt 1
  echo "Error: a code was swept twice"
  quit 1
end
if vecmin(gm) le 0
  echo "Error: a code gave no Gm"
  quit 1
end

* STEPS
let lower = gm[0,254]
let upper = gm[1,255]
let dac_monotonic = 1
if vecmin(upper - lower) le 0
  let dac_monotonic = 0
end
let dac_max_step_pct = 100 * vecmax(abs(upper - lower) / lower)

* FIGURES
let gm_bottom_dc_us = gm[0]
let gm_top_dc_us = gm[255]
echo "gm_bottom_dc_us = $&gm_bottom_dc_us"
echo "gm_top_dc_us = $&gm_top_dc_us"
echo "dac_monotonic = $&dac_monotonic"
echo "dac_max_step_pct = $&dac_max_step_pct"
.endc
.end
