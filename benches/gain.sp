* Written by gmc netlist from design/gm_cell.tcl and design/benches/gain.sp. Do not edit.
* gm_cell open-loop gain over gm_cell_single
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/gm_cell_single.spice
.include ../cells/tune_dac.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply and works to a tighter relative tolerance.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(single_out)={vdd/2}
.option reltol=1e-4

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
* The short opens to 1e15 ohm where a bench needs open outputs.
rshort short outn 1m
cloadp outp 0 1p
cloadn outn 0 1p

* SINGLE HALF
* The inductor closes the loop from out to inn at DC only, and the capacitor holds inn at AC ground.
* inp follows inn at DC and carries the whole differential input.
esingle single_inp single_inn diff 0 1
xsingle single_inp single_inn single_out vtune_n vdda 0 gm_cell_single
lfeedback single_out single_inn 1e9
chold single_inn 0 1
cloadsingle single_out 0 1p

* LINE LOAD
* The gates of M8 in eleven more cells give the line the load of the twelve cells that share it
* in the filter and the tuner.
.include ../benches/line_load.inc
xlineload vtune_n 0 line_load

.control
let target = 50
let search_ports = 0
.endc
.include ../benches/code_search.inc
.control
* OPEN-LOOP GAINS
alter rshort = 1e15
ac lin 1 10 10
let parallel_gain = abs(v(outp) - v(outn))
let single_gain = abs(v(single_out))
if real(v(outp) - v(outn)) le 0 or real(v(single_out)) le 0
  echo "Error: an open-loop gain is not positive"
  quit 1
end
let parallel_gain_db = 20 * log10(parallel_gain)
let single_gain_db = 20 * log10(single_gain)
let gain_ratio_db = parallel_gain_db - single_gain_db
echo "target_code = $&target_code"
echo "parallel_gain_db = $&parallel_gain_db"
echo "single_gain_db = $&single_gain_db"
echo "gain_ratio_db = $&gain_ratio_db"
.endc
.end
