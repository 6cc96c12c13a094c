* Right-leg driver start-up with the body model, 1 us and 1 ms supply ramps
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param relec=51k celec=47n cbody=200p
.param ramp=1u

* Supply
VDD vdd 0 pwl(0 0 {ramp} {vdd})

* Driver with the body and its electrodes, by default the body model's values
Xdriver vdd 0 ela era rld vmid 0 loff rld_driver
Xbody 0 ela era rld body body_sized relec={relec} celec={celec} cbody={cbody}

.control
save v(vdd) v(body)
set wr_singlescale
set wr_vecnames
* Twelve digits, so that the solver's closely spaced time points stay distinct in the record
set numdgt=12

* Fast ramp
tran 0.5u 1.101m 0 2u
wrdata startup_fast.txt v(vdd) v(body)

* Slow ramp
alterparam ramp=1m
reset
tran 0.5u 2.1m 0 2u
wrdata startup_slow.txt v(vdd) v(body)
.endc
.end
