* gm_cell gain from input to output common mode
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
@CODE_SOURCES@
xdac @CODE_PINS@ vtune_n vdda 0 tune_dac

* CELL WITH SHORTED OUTPUTS
* The inputs follow the output common mode through an ideal buffer. Referred to outp alone,
* their gate current would flow through the short and read as an output current.
vdiff diff 0 dc 0 ac 1
* Two linear sources form the mean. A behavioural source failed to converge at the hot fast crossing.
ecommonp common half outp 0 0.5
ecommonn half hold outn 0 0.5
vhold hold 0 dc 0 ac 0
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
let target = @TARGET_US@
let search_ports = 0
.endc
.include ../benches/code_search.inc
.control
* COMMON-MODE GAIN
* The inputs are cut from the output common mode and held at its operating value by vhold, which
* then moves both inputs together. The short keeps the outputs together, so the output node carries
* the common-mode response alone.
op
let level = v(common)
set level = "$&level"
destroy
alter ecommonp gain = 0
alter ecommonn gain = 0
alter vhold dc = $level
alter vhold acmag = 1
alter vdiff acmag = 0
ac lin 1 10 10
let common_gain_dc = abs(v(outp))
set common_gain_dc = "$&common_gain_dc"
destroy
ac lin 1 1meg 1meg
let common_gain_1mhz = abs(v(outp))
echo "target_code = $&target_code"
echo "common_gain_dc = $common_gain_dc"
echo "common_gain_1mhz = $&common_gain_1mhz"
.endc
.end
