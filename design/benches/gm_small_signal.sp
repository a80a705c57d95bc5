* gm_cell small-signal figures at the code nearest target, outputs shorted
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
* Each trial of the search finds its operating point by gmin stepping from the start. Steps of up
* to a factor of 20 in gmin, against the default 10, took 40% fewer iterations over the corners and
* mismatch samples and moved no figure.
.option reltol=1e-4 noopiter gminfactor=20

* SUPPLY AND CODE
* The three sources are the ports of the search's S-parameter analysis. A port of 10 mohm moves
* the operating point by under a microvolt.
vdd vdda 0 dc {vdd} ac 0 portnum 3 z0 0.01
vcode code 0 0
@CODE_SOURCES@
xdac @CODE_PINS@ vtune_n vdda 0 tune_dac

* CELL WITH SHORTED OUTPUTS
* The inputs follow the output common mode through an ideal buffer. Referred to outp alone,
* their gate current would flow through the short and read as an output current.
vdiff diff 0 dc 0 ac 1 portnum 1 z0 0.01
* Two linear sources form the mean. A behavioural source failed to converge at the hot fast crossing.
ecommonp common half outp 0 0.5
ecommonn half 0 outn 0 0.5
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xdut inp inn outp outn vtune_n vdda 0 gm_cell
vshort outp outn 0 portnum 2 z0 0.01

* LINE LOAD
* The gates of M8 in eleven more cells give the line the load of the twelve cells that share it
* in the filter and the tuner.
.include ../benches/line_load.inc
xlineload vtune_n 0 line_load

.control
let target = @TARGET_US@
let search_ports = 1
.endc
.include ../benches/code_search.inc
.control
* OUTPUT CONDUCTANCE AND SUPPLY PATH
* The search's S-parameter analysis at the target code has already given the short-circuit current
* of the short per volt across it, with no input, and per volt of VDDA.
let signal_current = target_gm * 1e-6
let conductance_pct = 100 * target_output / signal_current
if target_supply le 0
  echo "Error: the supply path gave no current"
  quit 1
end
let psrr_db = 20 * log10(signal_current / target_supply)
echo "target_code = $&target_code"
echo "gm_us = $&target_gm"
echo "conductance_pct = $&conductance_pct"
echo "psrr_db = $&psrr_db"
.endc
.end
