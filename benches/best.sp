* lpf5 at the code whose passband edge lies nearest 1.40 MHz, the filter with ideal tuning
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.include ../cells/lpf5.spice
.param vdd=1.2
* Plain Newton from zero fails on the filter, so noopiter goes straight to gmin stepping, which
* converges at every corner and every code of the search with its default steps.
* keepopinfo keeps the operating point of the last AC analysis for the supply current.
.option reltol=1e-4 noopiter keepopinfo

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

* FILTER
* The inputs sit on the filter's own common-mode reference.
vdiff diff 0 dc 0 ac 1
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5
xdut inp inn outp outn vtune_n vcm vdda 0 lpf5
cloadp outp 0 1p
cloadn outn 0 1p

.control
let target = 1.40
.include ../benches/edge_search.inc

* RESPONSE AT THE CODE FOUND
ac dec 100 10k 20meg
let gain = db(v(outp) - v(outn))
meas ac peak max gain from=10k to=2meg
let level = peak - 1
meas ac edge when gain=$&level fall=last from=10k to=2meg
meas ac ripple pp gain from=10k to=1.3meg
meas ac stopband_peak max gain from=2.5meg to=20meg
meas ac input_gain find gain at=1meg
let passband_edge_mhz = edge / 1e6
let stopband_db = peak - stopband_peak
set edge_text = "$&passband_edge_mhz"
set ripple_text = "$&ripple"
set stopband_text = "$&stopband_db"
set input_text = "$&input_gain"
* keepopinfo left the operating point of this analysis in the plot before it.
setplot previous
let power_mw = -i(vdd) * v(vdda) * 1e3
set power_text = "$&power_mw"
destroy all

* SUPPLY REJECTION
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
let psrr_db = $input_text - db($supply_text)

* OUTPUT NOISE
alter vdd ac = 0
alter vdiff ac = 1
noise v(outp, outn) vdiff dec 20 10k 1.4meg
setplot noise2
let noise_uvrms = onoise_total * 1e6
set noise_text = "$&noise_uvrms"
destroy all

echo "code = $&best_code"
echo "passband_edge_mhz = $edge_text"
echo "ripple_db = $ripple_text"
echo "stopband_db = $stopband_text"
echo "psrr_db = $&psrr_db"
echo "power_mw = $power_text"
echo "noise_uvrms = $noise_text"
.endc
.end
