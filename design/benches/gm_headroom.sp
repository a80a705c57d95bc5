* gm_cell device regions at the top code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
.param vdd=1.2
* From all nodes at zero, ngspice lost the operating point at some codes, so it starts the outputs at
* mid-supply and begins with gmin stepping.
.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.option reltol=1e-4 noopiter gminfactor=2.5

* SUPPLY AND CODE
vdd vdda 0 dc {vdd}
vcode code 0 255
@CODE_SOURCES@
xdac @CODE_PINS@ vtune_n vdda 0 tune_dac

* CELL WITH SHORTED OUTPUTS
* The inputs follow the output common mode through an ideal buffer, so that every device sits at
* the operating point that the cell takes in the filter.
vdiff diff 0 dc 0
ecommonp common half outp 0 0.5
ecommonn half 0 outn 0 0.5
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
op
let floor_voltage = 0.08
* A reading that the model does not give leaves the vector at 1e30, which stops the bench.
let unread = 1e30

* TUNING DEVICES
* Each M8 keeps its drain-source voltage above 80 mV and above the saturation voltage that the
* model reports. Both values are in the device's own polarity.
let tuning = vector(4) * 0 + unread
let tuning[0] = @n.xdut.xm8a.nsg13_lv_nmos[vds] - floor_voltage
let tuning[1] = @n.xdut.xm8b.nsg13_lv_nmos[vds] - floor_voltage
let tuning[2] = @n.xdut.xm8a.nsg13_lv_nmos[vds] - @n.xdut.xm8a.nsg13_lv_nmos[vdss]
let tuning[3] = @n.xdut.xm8b.nsg13_lv_nmos[vds] - @n.xdut.xm8b.nsg13_lv_nmos[vdss]

* SATURATED DEVICES
* The inverters of both halves and the CM load.
let saturated = vector(16) * 0 + unread
let saturated[0] = @n.xdut.xm1a.nsg13_lv_pmos[vds] - @n.xdut.xm1a.nsg13_lv_pmos[vdss]
let saturated[1] = @n.xdut.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xm2a.nsg13_lv_nmos[vdss]
let saturated[2] = @n.xdut.xm3a.nsg13_lv_pmos[vds] - @n.xdut.xm3a.nsg13_lv_pmos[vdss]
let saturated[3] = @n.xdut.xm4a.nsg13_lv_nmos[vds] - @n.xdut.xm4a.nsg13_lv_nmos[vdss]
let saturated[4] = @n.xdut.xm1b.nsg13_lv_pmos[vds] - @n.xdut.xm1b.nsg13_lv_pmos[vdss]
let saturated[5] = @n.xdut.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xm2b.nsg13_lv_nmos[vdss]
let saturated[6] = @n.xdut.xm3b.nsg13_lv_pmos[vds] - @n.xdut.xm3b.nsg13_lv_pmos[vdss]
let saturated[7] = @n.xdut.xm4b.nsg13_lv_nmos[vds] - @n.xdut.xm4b.nsg13_lv_nmos[vdss]
let saturated[8] = @n.xdut.xldap.nsg13_lv_pmos[vds] - @n.xdut.xldap.nsg13_lv_pmos[vdss]
let saturated[9] = @n.xdut.xldan.nsg13_lv_nmos[vds] - @n.xdut.xldan.nsg13_lv_nmos[vdss]
let saturated[10] = @n.xdut.xlxap.nsg13_lv_pmos[vds] - @n.xdut.xlxap.nsg13_lv_pmos[vdss]
let saturated[11] = @n.xdut.xlxan.nsg13_lv_nmos[vds] - @n.xdut.xlxan.nsg13_lv_nmos[vdss]
let saturated[12] = @n.xdut.xldbp.nsg13_lv_pmos[vds] - @n.xdut.xldbp.nsg13_lv_pmos[vdss]
let saturated[13] = @n.xdut.xldbn.nsg13_lv_nmos[vds] - @n.xdut.xldbn.nsg13_lv_nmos[vdss]
let saturated[14] = @n.xdut.xlxbp.nsg13_lv_pmos[vds] - @n.xdut.xlxbp.nsg13_lv_pmos[vdss]
let saturated[15] = @n.xdut.xlxbn.nsg13_lv_nmos[vds] - @n.xdut.xlxbn.nsg13_lv_nmos[vdss]

* TRIODE DEVICES
* The tails M5 and M6 of both halves.
let triode = vector(4) * 0 + unread
let triode[0] = @n.xdut.xm5a.nsg13_lv_pmos[vdss] - @n.xdut.xm5a.nsg13_lv_pmos[vds]
let triode[1] = @n.xdut.xm6a.nsg13_lv_nmos[vdss] - @n.xdut.xm6a.nsg13_lv_nmos[vds]
let triode[2] = @n.xdut.xm5b.nsg13_lv_pmos[vdss] - @n.xdut.xm5b.nsg13_lv_pmos[vds]
let triode[3] = @n.xdut.xm6b.nsg13_lv_nmos[vdss] - @n.xdut.xm6b.nsg13_lv_nmos[vds]

* CHECK
if vecmax(tuning) ge unread
  echo "Error: the model gave no vds or vdss for M8"
  quit 1
end
if vecmax(saturated) ge unread
  echo "Error: the model gave no vds or vdss for an inverter or CM-load device"
  quit 1
end
if vecmax(triode) ge unread
  echo "Error: the model gave no vds or vdss for a tail device"
  quit 1
end

* FIGURES
let m8_margin_mv = 1000 * vecmin(tuning)
let saturation_margin_mv = 1000 * vecmin(saturated)
let triode_margin_mv = 1000 * vecmin(triode)
let region_margin_mv = saturation_margin_mv
if triode_margin_mv lt region_margin_mv
  let region_margin_mv = triode_margin_mv
end
let vtune = v(vtune_n)
echo "vtune = $&vtune"
echo "m8_margin_mv = $&m8_margin_mv"
echo "saturation_margin_mv = $&saturation_margin_mv"
echo "triode_margin_mv = $&triode_margin_mv"
echo "region_margin_mv = $&region_margin_mv"
.endc
.end
