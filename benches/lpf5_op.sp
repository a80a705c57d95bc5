* lpf5 at a held code with the analyses of the budget of 5 s: .op, .ac from the input and from VDDA, .noise
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.include ../cells/lpf5.spice
.param vdd=1.2
.param code=121
.option reltol=1e-4 noopiter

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
vdiff diff 0 dc 0 ac 1
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5
xdut inp inn outp outn vtune_n vcm vdda 0 lpf5
cloadp outp 0 1p
cloadn outn 0 1p

.control
op
let supply_ua = -i(vdd) * 1e6
print v(vcm) v(outp) v(outn) v(vtune_n) supply_ua
rusage time
ac dec 20 10k 20meg
let gain = db(v(outp) - v(outn))
meas ac signal_gain find gain at=1meg
alter vdiff ac=0
alter vdd ac=1
ac dec 20 10k 20meg
let gain = db(v(outp) - v(outn))
meas ac supply_gain find gain at=1meg
noise v(outp,outn) vdiff dec 20 10k 1.4meg
rusage time
quit
.endc
.end
