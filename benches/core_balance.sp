* crown-trim core output at the gate voltage that balances va and vb
vsup vdd 0 dc {vdd}

* the gate is swept down from the supply, which raises the mirror current
vgate vdd pgate dc 0
xdut vdd 0 pgate va vb vout ct_core

.control
set num_threads=1
save v(va) v(vb) v(vout) v(pgate)
dc vgate 0 1.6 1m
let split = v(va) - v(vb)
meas dc vsg_balance_v when split=0 fall=last
meas dc vout_v find v(vout) when split=0 fall=last
meas dc va_v find v(va) when split=0 fall=last
print vsg_balance_v vout_v va_v
.endc
.end
