* Written by gmc netlist from design/gm_cell.tcl and design/benches/gm_cm_loop.sp. Do not edit.
* gm_cell common-mode loop of a gyrator pair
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
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={vdd/2} v(xn)={vdd/2} v(yp)={vdd/2} v(yn)={vdd/2}
.option reltol=1e-4 noopiter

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

* GYRATOR PAIR
* Cell a drives node y from node x, cell b drives x from y with its inputs crossed, as the
* cells around the L4 internal node and node 5 do. The per-side capacitance is that of the
* plan's smallest gyrator pair, 10.7 pF at x and 16 pF at y.
* Resistors of 1 mohm and 1e15 ohm open the loop for the code search, where the inputs of both cells
* sit at the common mode of the cell under test, and close it for the measurement. An operating
* point of the closed pair costs several times that of three open cells.
xa ap an yp yn vtune_n vdda 0 gm_cell
xb bn bp xp xn vtune_n vdda 0 gm_cell
rloopap xp ap 1e15
rloopan xn an 1e15
rloopbn yn bn 1e15
rloopbp yp bp 1e15
ropenap ap common 1m
ropenan an common 1m
ropenbn bn common 1m
ropenbp bp common 1m
cxp xp 0 10.7p
cxn xn 0 10.7p
cyp yp 0 16p
cyn yn 0 16p
iinjectp 0 xp dc 0 ac 0
iinjectn 0 xn dc 0 ac 0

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
* COMMON-MODE RESPONSE AT NODE X
alter rloopap = 1m
alter rloopan = 1m
alter rloopbn = 1m
alter rloopbp = 1m
alter ropenap = 1e15
alter ropenan = 1e15
alter ropenbn = 1e15
alter ropenbp = 1e15
alter vdiff acmag = 0
alter iinjectp acmag = 0.5
alter iinjectn acmag = 0.5
ac dec 50 100 100meg
let response = abs((v(xp) + v(xn)) / 2)
let floor_response = response[0]
if floor_response le 0
  echo "Error: no common-mode response at 100 Hz"
  quit 1
end
let peak = vecmax(response)
let cm_peaking_db = 20 * log10(peak / floor_response)
let index = 0
let peak_index = 0
while index lt length(response)
  if response[index] ge peak
    let peak_index = index
  end
  let index = index + 1
end
let cm_peak_khz = real(frequency[peak_index]) / 1e3
echo "target_code = $&target_code"
echo "cm_peaking_db = $&cm_peaking_db"
echo "cm_peak_khz = $&cm_peak_khz"
.endc
.end
