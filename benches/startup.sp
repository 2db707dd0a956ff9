* crown-trim start-up from a 1 ms supply ramp, loop closed, trim at mid-scale
.include $ROOT/design/spice/ct_amp.spice
.include $ROOT/design/spice/ct_analog.spice

* supply ramp through 1 ohm
vsup sup 0 pwl(0 0 1m {vdd} 1.2m {vdd})
rsup sup vdd 1

* hold and calibration low, trim code 10000
xdut vdd 0 vref 0 0 vdd 0 0 0 0 cmp rst_n ct_analog
cpin vref 0 2p

.control
set num_threads=1
save v(vref) v(vdd)

* uic starts every node at 0 V with the supply
tran 1u 1.2m 0 2u uic

meas tran vdd_end find v(vdd) at=1.2m
meas tran vref_mid find v(vref) at=1.1m
meas tran vref_v find v(vref) at=1.2m
meas tran vref_peak_v max v(vref) from=0 to=1.2m
.endc
.end
