* crown-trim output noise on vref, 10 Hz to 100 kHz
.include $ROOT/design/spice/ct_amp.spice
.include $ROOT/design/spice/ct_analog.spice

* ngspice has no periodic noise analysis, so this is the reference with the
* calibration at rest: hold and calibration low, trim code 10000 held
vsup sup 0 dc {vdd} ac 1
rsup sup vdd 1

xdut vdd 0 vref 0 0 vdd 0 0 0 0 cmp rst_n ct_analog
cpin vref 0 2p

* A lone unit of the core's resistor shows that its model makes thermal noise.
* Extraction renumbers the devices of a drawn core, so none of them can be
* named here. Its open end sees only the unit's own substrate capacitance.
vunit unit_in 0 dc 0 ac 1
xunit unit_in unit_out 0 sky130_fd_pr__res_high_po_1p41 l=17.37

* keep the default sparse solver because klu breaks .noise
.control
set num_threads=1
op
print v(vref)
let vref_op = v(vref)
set vref_op = $&vref_op
let unit_ohm = @r.xunit.x0.rbody[resistance] + @r.xunit.x0.rhead[resistance]
set unit_ohm = $&unit_ohm
noise v(vref) vsup dec 20 10 100k 1

* the unit's noise at 10 Hz against the thermal noise of its head and body
noise v(unit_out) vunit dec 20 10 100 1
setplot noise3
let vn_uvrms = 1e6*noise2.onoise_total
let unit_nv = 1e9*onoise_spectrum[0]
let unit_thermal_nv = 1e9*sqrt(4*1.380649e-23*($temp + 273.15)*$unit_ohm)
let unit_ratio = unit_nv/unit_thermal_nv
echo "unit_nv = $&unit_nv"
echo "unit_thermal_nv = $&unit_thermal_nv"
if $vref_op < 0.7 | $vref_op > 0.9
  echo "vref is $vref_op V at the operating point, the reference is not running"
else
  if unit_ratio > 0.9 & unit_ratio < 1.1
    echo "vn_uvrms = $&vn_uvrms"
  else
    echo "the resistor unit makes $&unit_ratio of its thermal noise, so the resistors are not noisy"
  end
end
.endc
.end
