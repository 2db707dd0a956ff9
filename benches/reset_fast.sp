* crown-trim reset release on a 1 us supply ramp, analog part alone
.include $ROOT/design/spice/ct_amp.spice
.include $ROOT/design/spice/ct_analog.spice

* supply ramp through 10 ohm
vsup sup 0 pwl(0 0 1u {vdd} 40u {vdd})
rsup sup vdd 10

* hold and calibration low, trim code 10000
xdut vdd 0 vref 0 0 vdd 0 0 0 0 cmp rst_n ct_analog
cpin vref 0 2p

* reset input of the SAR
xload rst_n 0 0 vdd vdd rst_load sky130_fd_sc_hd__buf_1

* the reset gate's copy with both inputs low marks where the kit's logic holds a level
xreference 0 0 0 0 vdd vdd reference sky130_fd_sc_hd__and2_1
xreference_load reference 0 0 vdd vdd reference_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(rst_n) v(reference) v(xdut.xsplit.va)

* uic starts every node at 0 V with the supply
tran 10n 40u 0 10n uic
wrdata reset_fast.txt v(vdd) v(rst_n) v(reference) v(xdut.xsplit.va)
.endc
.end
