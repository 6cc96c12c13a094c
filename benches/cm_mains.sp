* Right-leg driver under 50 Hz mains interference, a ladder of mains amplitudes
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param peak_volts=5

* Supply
VDD vdd 0 pwl(0 0 20u {vdd})

* Driver with the body and its electrodes, mains as a sine through 200 pF
Xdriver vdd 0 ela era rld vmid 0 loff rld_driver
Xbody 0 ela era rld body body_sized ac_volts=0 peak_volts={peak_volts}

* Passive right leg, reference for rejection
Xpassive vdd 0 body_passive passive_sized ac_volts=0 peak_volts={peak_volts}

.control
set wr_singlescale
set wr_vecnames

* Mains peak in volts. 5 V is the body model's level, and the rest of the ladder looks for
* the level at which RLD clips.
foreach peak 5 10 20 30 40 45 50 55 60 65 70 80
  alterparam peak_volts=$peak
  reset
  save v(vdd) v(body) v(rld) v(body_passive)
  * 40 ms to settle (the electrode's slowest mode is 2.4 ms), then three periods
  tran 10u 100m 0 10u
  linearize v(vdd) v(body) v(rld) v(body_passive)
  wrdata mains_{$peak}v.txt v(vdd) v(body) v(rld) v(body_passive)
  destroy all
end
.endc
.end
