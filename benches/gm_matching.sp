* Written by gmc netlist from design/gm_cell.tcl and design/benches/gm_matching.sp. Do not edit.
* gm_cell Gm of two cells on one line at the code nearest target, and their output common mode against vcm
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply and begins with gmin stepping.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(twin_common)={vdd/2} v(twin_outp)={vdd/2} v(twin_outn)={vdd/2} v(vcm)={vdd/2}
* Each analysis finds its operating point by gmin stepping from the start. Steps of up to a factor
* of 20 in gmin took half the iterations of steps of 2.5 over the corners and mismatch samples, and
* moved no figure.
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

* TWO CELLS WITH SHORTED OUTPUTS
* Each cell's inputs follow its own output common mode through an ideal buffer. Referred to outp
* alone, their gate current would flow through the short and read as an output current.
vdiff diff 0 dc 0 ac 1
ecommonp common half outp 0 0.5
ecommonn half 0 outn 0 0.5
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xdut inp inn outp outn vtune_n vdda 0 gm_cell
vshort outp outn 0
etwin_commonp twin_common twin_half twin_outp 0 0.5
etwin_commonn twin_half 0 twin_outn 0 0.5
etwin_inp twin_inp twin_common diff 0 0.5
etwin_inn twin_inn twin_common diff 0 -0.5
xtwin twin_inp twin_inn twin_outp twin_outn vtune_n vdda 0 gm_cell
vtwin_short twin_outp twin_outn 0

* LINE LOAD
* The gates of M8 in eleven more cells give the line the load of the twelve cells that share it
* in the filter and the tuner. With the second cell and the reference the line carries two cells
* more, which moves no figure here, since every figure is read at DC or at 1 MHz with the line held
* by tune_dac.
.include ../benches/line_load.inc
xlineload vtune_n 0 line_load

* VCM REFERENCE
* The reference of lpf5, a gm_cell at the same code with its four pins tied, holds its CM-load
* inverters diode-connected on its own tail nodes, so vcm sits at a cell's own common mode.
xreference vcm vcm vcm vcm vtune_n vdda 0 gm_cell

.control
let target = 50
let search_ports = 2
.endc
.include ../benches/code_search.inc
.control
* TRACKING
* The search finds the code nearest target on the first cell, and its AC analysis at that code has
* read both cells. A cell whose current the analysis does not give stops the bench.
let first_gm = target_gm
let second_gm = target_twin_gm
if first_gm le 0
  echo "Error: the first cell gave no Gm"
  quit 1
end
if second_gm le 0
  echo "Error: the second cell gave no Gm"
  quit 1
end
let smaller_gm = first_gm
if second_gm lt smaller_gm
  let smaller_gm = second_gm
end
let tracking_pct = 100 * abs(first_gm - second_gm) / smaller_gm

* OUTPUT COMMON MODE
* Both cells' output common mode against vcm at the bottom code, the code nearest target and the
* top code. The shorted cells have one output node each, and a node that the operating point does
* not give leaves 1e30, which stops the bench.
let codes = vector(3)
let codes[0] = 0
let codes[1] = target_code
let codes[2] = 255
let greatest = vector(3)
let index = 0
while index lt 3
  alter vcode dc = codes[index]
  op
  let errors = vector(2) * 0 + 1e30
  let errors[0] = v(outp) - v(vcm)
  let errors[1] = v(twin_outp) - v(vcm)
  if vecmax(abs(errors)) ge 1e30
    echo "Error: the output common mode of a cell or vcm was not read"
    quit 1
  end
  let code_greatest = 1000 * vecmax(abs(errors))
  set greatest_text = "$&code_greatest"
  destroy
  let greatest[index] = $greatest_text
  let index = index + 1
end
let output_cm_error_mv = vecmax(greatest)

* FIGURES
echo "target_code = $&target_code"
echo "first_gm_us = $&first_gm"
echo "second_gm_us = $&second_gm"
echo "tracking_pct = $&tracking_pct"
echo "output_cm_error_mv = $&output_cm_error_mv"
let bottom_cm_error_mv = greatest[0]
let target_cm_error_mv = greatest[1]
let top_cm_error_mv = greatest[2]
echo "bottom_cm_error_mv = $&bottom_cm_error_mv"
echo "target_cm_error_mv = $&target_cm_error_mv"
echo "top_cm_error_mv = $&top_cm_error_mv"
.endc
.end
