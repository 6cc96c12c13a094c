* Right-leg driver 50 Hz rejection and lead-off flag with a DC offset in the right-leg electrode
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param relec=10k celec=47n cbody=400p offset=0
.param settle=20m window_step=10u

* Supply
VDD vdd 0 pwl(0 0 20u {vdd})

* Power-down held low through its driver's impedance
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* Driver with the body, mains as a 5 V sine
Xdriver vdd 0 ela era rld vmid pd loff rld_driver
Xbody 0 ela era rld body body_sized relec={relec} celec={celec} cbody={cbody} offset={offset}
+ ac_volts=0 peak_volts=5

* Passive right leg with the same electrode, offset and mains, reference for rejection
Xpassive vdd 0 body_passive passive_sized relec={relec} celec={celec} cbody={cbody}
+ offset={offset} ac_volts=0 peak_volts=5

* Next stage, a digital input and its wire
Cload_loff loff 0 10f

* Time step
* The solver may take 100 us steps while the loop settles. From the measurement window on,
* this repeated triangle's corners are breakpoints every window_step, which hold the step there
* to window_step at most. A pulse with no flat top sets none.
Vgrid grid 0 pwl(0 0 {window_step} 1 {2*window_step} 0) r=0 td={settle}
Rgrid grid 0 1meg

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(body) v(rld) v(body_passive) v(loff)
* 20 ms to settle, then three periods
tran 10u 80m 19m 100u
wrdata offset.txt v(vdd) v(body) v(rld) v(body_passive) v(loff)
.endc
.end
