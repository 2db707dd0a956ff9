* crown-trim supply ripple on vref, 50 mV square wave at 10 MHz
.include $ROOT/design/spice/ct_amp.spice
.include $ROOT/design/spice/ct_analog.spice

* square wave about vdd, 1 ns edges, through 1 ohm
vsup sup 0 pulse({vdd-0.025} {vdd+0.025} 0 1n 1n 49n 100n)
rsup sup vdd 1

* hold and calibration low, trim code 10000
xdut vdd 0 vref 0 0 vdd 0 0 0 0 cmp rst_n ct_analog
cpin vref 0 2p

* the transient starts from the operating point, and vref is read over 20 to
* 30 us, well after the 25 mV step in the mean supply has settled
.control
set num_threads=1
save v(vref) v(vdd) v(rst_n)
tran 0.1n 30u 0 0.5n
meas tran vdd_pp pp v(vdd) from=20u to=30u
meas tran vref_avg avg v(vref) from=20u to=30u
meas tran vref_max max v(vref) from=20u to=30u
meas tran vref_min min v(vref) from=20u to=30u
let ripple_mvpp = 1000*(vref_max - vref_min)

* the supply detector must hold through the ripple
meas tran rst_n_min min v(rst_n) from=1u to=30u
meas tran vdd_min min v(vdd) from=1u to=30u

* a reference that did not start would show no ripple
if vref_avg > 0.7 & vref_avg < 0.9
  if rst_n_min > 0.9*vdd_min
    echo "ripple_mvpp = $&ripple_mvpp"
  else
    echo "rst_n falls to $&rst_n_min V, the supply detector trips on the ripple"
  end
else
  echo "vref averages $&vref_avg V, the reference is not running"
end
.endc
.end
