* Right-leg driver wake-up with the body model: supply up, PD falls
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param relec=51k celec=47n cbody=200p

* Supply, already up
VDD vdd 0 {vdd}

* Power-down from the chip's logic, high from the start, so the operating point is the
* powered-down driver with RLD and the body at VSS
Vpd pd_source 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)
Rpd pd_source pd 1k

* Driver with the body and its electrodes, by default the body model's values
Xdriver vdd 0 ela era rld vmid pd loff rld_driver
Xbody 0 ela era rld body body_sized relec={relec} celec={celec} cbody={cbody}

.control
save v(vdd) v(body) v(pd)
set wr_singlescale
set wr_vecnames
set numdgt=12

* The run goes on 1.1 ms past PD's fall, so a body that never settles fails the 1 ms row.
tran 0.5u 1.15m 0 2u
wrdata wake.txt v(vdd) v(body) v(pd)
.endc
.end
