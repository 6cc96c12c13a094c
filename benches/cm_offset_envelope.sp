* Right-leg driver under mains with a ladder of right-leg electrode offsets, for the envelope held
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param relec=1meg celec=1p cbody=400p offset=0 frequency=50
.param settle=20m window_step=10u

* Supply
VDD vdd 0 pwl(0 0 20u {vdd})

* Power-down held low through its driver's impedance
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* Driver with the body, mains as a 5 V sine
Xdriver vdd 0 ela era rld vmid pd loff rld_driver
Xbody 0 ela era rld body body_sized relec={relec} celec={celec} cbody={cbody} offset={offset}
+ ac_volts=0 peak_volts=5 frequency={frequency}

* Passive right leg with the same electrode, offset and mains, reference for rejection
Xpassive vdd 0 body_passive passive_sized relec={relec} celec={celec} cbody={cbody}
+ offset={offset} ac_volts=0 peak_volts=5 frequency={frequency}

* Next stage, a digital input and its wire
Cload_loff loff 0 10f

* Time step, as in cm_offset
Vgrid grid 0 pwl(0 0 {window_step} 1 {2*window_step} 0) r=0 td={settle}
Rgrid grid 0 1meg

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* Offsets in volts, outward on each side; measure/cm_offset_envelope.py takes the same list.
foreach offset 0 0.025 0.05 0.075 0.1 0.15 0.2 0.25 0.3 -0.025 -0.05 -0.075 -0.1 -0.15 -0.2 -0.25 -0.3
  alterparam offset=$offset
  reset
  save v(vdd) v(body) v(rld) v(body_passive) v(loff)
  * 20 ms to settle, then three periods of 50 Hz or more of 60 Hz
  tran 10u 80m 19m 100u
  wrdata offset_{$offset}v.txt v(vdd) v(body) v(rld) v(body_passive) v(loff)
  destroy all
end
.endc
.end
