* lpf5 supply rejection at 1 MHz at a held code, or the search of that code where the code is under 0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.include ../cells/lpf5.spice
.param vdd=1.2
.param code=121
* Plain Newton from zero fails on the filter, so noopiter goes straight to gmin stepping, which
* converges at every corner and every code of the search with its default steps.


* SUPPLY AND CODE
vdd vdda 0 dc {vdd} ac 0
vcode code 0 {code}
bcoarse1 coarse1 0 v={vdd}*(floor(v(code)/128+1e-3)-2*floor(v(code)/256+1e-3))
bcoarse0 coarse0 0 v={vdd}*(floor(v(code)/64+1e-3)-2*floor(v(code)/128+1e-3))
bfine5 fine5 0 v={vdd}*(floor(v(code)/32+1e-3)-2*floor(v(code)/64+1e-3))
bfine4 fine4 0 v={vdd}*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))
bfine3 fine3 0 v={vdd}*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
bfine2 fine2 0 v={vdd}*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bfine1 fine1 0 v={vdd}*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bfine0 fine0 0 v={vdd}*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
xdac coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 vtune_n vdda 0 tune_dac

* FILTER
* The inputs sit on the filter's own common-mode reference.
vdiff diff 0 dc 0 ac 1
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5
xdut inp inn outp outn vtune_n vcm vdda 0 lpf5
cloadp outp 0 1p
cloadn outn 0 1p

.control
* CODE
* benches/lpf5_supply.tcl runs the deck twice in each mismatch sample. The first run, without
* mismatch and with a code under 0, finds the code whose edge lies nearest 1.40 MHz. The second
* holds that code with the sample's mismatch.
let held_code = @vcode[dc]
if held_code lt 0
  let target = 1.40
.include ../benches/edge_search.inc
  echo "held_code = $&best_code"
  quit 0
end

* SUPPLY REJECTION
ac lin 1 1meg 1meg
let input_gain = abs(v(outp) - v(outn))
set input_text = "$&input_gain"
destroy all
alter vdiff ac = 0
alter vdd ac = 1
ac lin 1 1meg 1meg
let supply_gain = abs(v(outp) - v(outn))
set supply_text = "$&supply_gain"
destroy all
if $supply_text le 0
  echo "Error: the supply gave no differential output"
  quit 1
end
if $input_text le 0
  echo "Error: the input gave no differential output"
  quit 1
end
let supply_rejection_db = db($input_text / $supply_text)
echo "held_code = $&held_code"
echo "supply_rejection_db = $&supply_rejection_db"
.endc
.end
