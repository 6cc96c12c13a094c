* Right-leg driver common-mode loop with the body model: DC regulation, supply current, 50 Hz rejection
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.csparam supply={vdd}

* Supply
VDD vdd 0 pwl(0 0 20u {vdd})
Vidd vdd vdd_driver 0

* Driver with the body and its electrodes
Xdriver vdd_driver 0 ela era rld vmid 0 loff rld_driver
Xbody 0 ela era rld body body_model

* Passive right leg, reference for rejection
Xpassive vdd 0 body_passive passive_leg

.control
save v(vdd) v(body) vidd#branch
tran 0.5u 1.5m 0 2u

let error = v(body) - 0.5*v(vdd)
meas tran error_high max error from=1.3m to=1.5m
meas tran error_low min error from=1.3m to=1.5m
meas tran idd avg i(Vidd) from=1.3m to=1.5m
let error_mv = 1000*max(abs(error_high), abs(error_low))
let idd_ua = 1e6*idd

* A window past the end of the run reads 0 with no error, so a run cut short prints nothing.
if time[length(time)-1] lt 1.4985e-3
  echo "Error: the transient ended before its measurement window"
else
  print error_mv idd_ua
end

* A source with a ramp would give the .ac operating point its value at time zero.
alter VDD dc=$&supply
save v(body) v(body_passive)
ac lin 1 50 50
let rejection_db = db(v(body_passive)/v(body))
print rejection_db
.endc
.end
