* crown-trim input pair offset, ct_amp_input alone
vsup vdd 0 dc {vdd}

* tail of three bias units at 1 uA each, as in ct_amp_output
ibias vdd bias dc 1u
xbias bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail1 tail bias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2 tail bias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3 tail bias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inputs near the core's VBE, each through 10 kohm
vcm cm 0 dc 0.65
vdiff inp_src cm dc 0
rinp inp_src inp 10k
rinm cm inm 10k
xdut vdd 0 inp inm tail loadp loadm ct_amp_input

.control
set num_threads=1
save v(loadp) v(loadm)
dc vdiff -0.02 0.02 0.1m
let split = v(loadp) - v(loadm)
meas dc balance_v when split=0 cross=1
let offset_mv = 1000*abs(balance_v)
echo "offset_mv = $&offset_mv"
.endc
.end
