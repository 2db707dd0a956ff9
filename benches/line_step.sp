* crown-trim line transient, supply steps between 1.98 and 1.62 V with 1 us edges
.include $ROOT/design/spice/ct_amp.spice
.include $ROOT/design/spice/ct_analog.spice

* from the corner's supply to 1.98 V, then the same steps at every corner, through 1 ohm
vsup sup 0 pwl(0 {vdd} 5u {vdd} 10u 1.98 40u 1.98 41u 1.62 80u 1.62 81u 1.98 120u 1.98)
rsup sup vdd 1

* hold and calibration low, trim code 10000
xdut vdd 0 vref 0 0 vdd 0 0 0 0 cmp rst_n ct_analog
cpin vref 0 2p

.control
set num_threads=1
save v(vref) v(vdd) v(rst_n)
tran 2n 120u 0 5n

* each move is taken from the level before its step
meas tran vref_high avg v(vref) from=35u to=40u
meas tran vref_low avg v(vref) from=75u to=80u
meas tran vref_end avg v(vref) from=115u to=120u
meas tran down_max max v(vref) from=40u to=80u
meas tran down_min min v(vref) from=40u to=80u
meas tran up_max max v(vref) from=80u to=120u
meas tran up_min min v(vref) from=80u to=120u
meas tran rst_n_min min v(rst_n) from=35u to=120u
meas tran vdd_min min v(vdd) from=35u to=120u
let down_step_mv = 1000*(down_max - vref_high)
if vref_high - down_min > down_max - vref_high
  let down_step_mv = 1000*(vref_high - down_min)
end
let up_step_mv = 1000*(up_max - vref_low)
if vref_low - up_min > up_max - vref_low
  let up_step_mv = 1000*(vref_low - up_min)
end
let settled_shift_mv = 1000*abs(vref_high - vref_low)

* the supply detector must hold at 1.62 V, and each level must have settled before the next step
if vref_high < 0.7 | vref_high > 0.9
  echo "vref averages $&vref_high V at 1.98 V, the reference is not running"
else
  if rst_n_min < 0.9*vdd_min
    echo "rst_n falls to $&rst_n_min V during the steps"
  else
    if abs(vref_end - vref_high) > 1e-3
      echo "vref ends $&vref_end V against $&vref_high V before the steps, so it has not settled"
    else
      echo "down_step_mv = $&down_step_mv"
      echo "up_step_mv = $&up_step_mv"
      echo "settled_shift_mv = $&settled_shift_mv"
    end
  end
end
.endc
.end
