* Written by gmc netlist from design/gm_cell.tcl and design/benches/gm_held.sp. Do not edit.
* gm_cell Gm at a held code when VDDA and the temperature move
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply and works to a tighter relative tolerance.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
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
vshort outp outn 0

* TEMPERATURE PROBE
btemperature temperature 0 v=temper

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
* HELD CODE
* The code bits stay at the searched supply, as the held code register would keep them.
ac lin 1 1meg 1meg
let gm_held = abs(i(vshort)) * 1e6
set gm_held = "$&gm_held"
destroy
op
let supply = v(vdda)
let temperature = v(temperature)
set supply = "$&supply"
set temperature = "$&temperature"
destroy
alter vdd dc = $supply + 30m
ac lin 1 1meg 1meg
let gm_supply = abs(i(vshort)) * 1e6
set gm_supply = "$&gm_supply"
destroy
alter vdd dc = $supply
let warmer = $temperature + 10
set warmer = "$&warmer"
option temp = $warmer
op
let check = v(temperature)
if abs(check - $warmer) gt 0.01
  echo "Error: the temperature did not move"
  quit 1
end
destroy
ac lin 1 1meg 1meg
let gm_warm = abs(i(vshort)) * 1e6
let held_supply_pct = 100 * ($gm_supply / $gm_held - 1)
let held_temperature_pct = 100 * (gm_warm / $gm_held - 1)
echo "target_code = $&target_code"
echo "gm_us = $gm_held"
echo "held_supply_pct = $&held_supply_pct"
echo "held_temperature_pct = $&held_temperature_pct"
.endc
.end
