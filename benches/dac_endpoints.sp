* crown-trim trim dac end points, input-referred offset at codes 0, 15, 16 and 31
.include $ROOT/design/spice/ct_amp.spice
.include $ROOT/design/spice/ct_analog.spice

vsup sup 0 dc {vdd}
rsup sup vdd 1

* pgate opened between x on the amplifier side and y on the core, dac and start-up side
.param hold=0 b4=1 b3=0 b2=0 b1=0 b0=0
xdut vdd 0 vref hold_in 0 trim4 trim3 trim2 trim1 trim0 cmp rst_n x y ct_analog_split
vlink x y dc 0
cpin vref 0 2p
vhold hold_in 0 dc {vdd*hold}
vtrim4 trim4 0 dc {vdd*b4}
vtrim3 trim3 0 dc {vdd*b3}
vtrim2 trim2 0 dc {vdd*b2}
vtrim1 trim1 0 dc {vdd*b1}
vtrim0 trim0 0 dc {vdd*b0}

* the gate is held at its closed-loop value through rheld once the loop is open,
* as the search holds it, so every code is judged at the core's own current
.param pheld=0 rheld=1e12
vheld held 0 dc {pheld}
rheld held y {rheld}

* test current into vb, a differential input at the amplifier with the core running
.param inject=0
iinject 0 xdut.vb dc {inject}

.control
set num_threads=1
save v(y) v(xdut.va) v(xdut.vb) v(xdut.out) v(vref)

* closed loop at code 10000
op
let gate = v(y)
let vref_closed = v(vref)
set gate_level = $&gate
set vref_closed = $&vref_closed

* loop open, gate held
alterparam hold=1
alterparam pheld = $gate_level
alterparam rheld=1

* vb - va where out crosses the held gate, found coarse then fine

* code 0
alterparam b4=0
reset
dc iinject -400n 400n 10n
meas dc coarse_0 when v(xdut.out)=$gate_level cross=1
let low = coarse_0 - 15n
let high = coarse_0 + 15n
dc iinject $&low $&high 0.5n
let difference = 1000*(v(xdut.vb) - v(xdut.va))
meas dc offset_0 find difference when v(xdut.out)=$gate_level cross=1
set offset_0 = $&offset_0

* code 15
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
dc iinject -400n 400n 10n
meas dc coarse_15 when v(xdut.out)=$gate_level cross=1
let low = coarse_15 - 15n
let high = coarse_15 + 15n
dc iinject $&low $&high 0.5n
let difference = 1000*(v(xdut.vb) - v(xdut.va))
meas dc offset_15 find difference when v(xdut.out)=$gate_level cross=1
set offset_15 = $&offset_15

* code 16
alterparam b4=1
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
dc iinject -400n 400n 10n
meas dc coarse_16 when v(xdut.out)=$gate_level cross=1
let low = coarse_16 - 15n
let high = coarse_16 + 15n
dc iinject $&low $&high 0.5n
let difference = 1000*(v(xdut.vb) - v(xdut.va))
meas dc offset_16 find difference when v(xdut.out)=$gate_level cross=1
set offset_16 = $&offset_16

* code 31
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
dc iinject -400n 400n 10n
meas dc coarse_31 when v(xdut.out)=$gate_level cross=1
let low = coarse_31 - 15n
let high = coarse_31 + 15n
dc iinject $&low $&high 0.5n
let difference = 1000*(v(xdut.vb) - v(xdut.va))
meas dc offset_31 find difference when v(xdut.out)=$gate_level cross=1
set offset_31 = $&offset_31

* end-point step, signed, so that spans and steps are taken in the trim's own direction
let offset_0 = $offset_0
let offset_15 = $offset_15
let offset_16 = $offset_16
let offset_31 = $offset_31
let step = (offset_31 - offset_0)/31
let lsb_mv = abs(step)
let low_span_lsb = -offset_0/step
let high_span_lsb = offset_31/step
let carry_lsb = (offset_16 - offset_15)/step

* reach from zero offset in millivolts, signed along the trim's own direction, so
* that a DAC of half-size units reads half and a reversed one reads negative
let direction = step/abs(step)
let low_reach_mv = -offset_0*direction
let high_reach_mv = offset_31*direction
let reversals = ((offset_15 - offset_0)/step le 0) + ((offset_16 - offset_15)/step le 0) + ((offset_31 - offset_16)/step le 0)
if $vref_closed > 0.7 & $vref_closed < 0.9
  echo "lsb_mv = $&lsb_mv"
  echo "low_span_lsb = $&low_span_lsb"
  echo "high_span_lsb = $&high_span_lsb"
  echo "carry_lsb = $&carry_lsb"
  echo "low_reach_mv = $&low_reach_mv"
  echo "high_reach_mv = $&high_reach_mv"
  echo "reversals = $&reversals"
else
  echo "vref is $vref_closed V with the loop closed, the reference is not running"
end
.endc
.end
