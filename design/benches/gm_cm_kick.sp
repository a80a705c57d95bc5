* gm_cell common-mode kick of a gyrator pair
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply and works to a tighter relative tolerance.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={vdd/2} v(xn)={vdd/2} v(yp)={vdd/2} v(yn)={vdd/2}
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
ecommonn half 0 outn 0 0.5
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xdut inp inn outp outn vtune_n vdda 0 gm_cell
vshort outp outn 0
* With the inputs on an ideal copy of the output common mode, the cell's own capacitance alone left
* that loop unstable, and in a transient the common mode swung off the operating point within
* 0.5 us. A load of 1 pF a side holds it, and the shorted outputs carry no signal across it.
cloadp outp 0 1p
cloadn outn 0 1p

* GYRATOR PAIR
* Cell a drives node y from node x, cell b drives x from y with its inputs crossed, as the
* cells around the L4 internal node and node 5 do. The per-side capacitance is that of the
* plan's smallest gyrator pair, 10.7 pF at x and 16 pF at y.
xa xp xn yp yn vtune_n vdda 0 gm_cell
xb yn yp xp xn vtune_n vdda 0 gm_cell
cxp xp 0 10.7p
cxn xn 0 10.7p
cyp yp 0 16p
cyn yn 0 16p
* A common-mode kick of 20 nA for 200 ns into node x.
iinjectp 0 xp dc 0 pulse(0 10n 1u 10n 10n 200n 1)
iinjectn 0 xn dc 0 pulse(0 10n 1u 10n 10n 200n 1)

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
* KICK AT NODE X
* An AC peak cannot tell a growing loop from its stable mirror, so the pair is kicked in time.
tran 20n 40u
let common = (v(xp) + v(xn)) / 2
let rest = common[0]
let deviation = common - rest
let peak = vecmax(deviation)
if peak le 0
  echo "Error: the kick moved no common mode"
  quit 1
end
let undershoot = -vecmin(deviation)
let late = (time ge 30u) * abs(deviation)
let cm_kick_peak_uv = peak * 1e6
let cm_kick_undershoot_pct = 100 * undershoot / peak
let cm_kick_left_pct = 100 * vecmax(late) / peak
echo "target_code = $&target_code"
echo "cm_kick_peak_uv = $&cm_kick_peak_uv"
echo "cm_kick_undershoot_pct = $&cm_kick_undershoot_pct"
echo "cm_kick_left_pct = $&cm_kick_left_pct"
.endc
.end
