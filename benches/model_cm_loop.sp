* Whole right-leg driver with the body model at 50 Hz against a passive right leg, for the driver model
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp

* Supply
VDD vdd 0 {vdd}
Vidd vdd vdd_driver 0

* Driver with the body and its electrodes
Xdriver vdd_driver 0 ela era rld vmid 0 loff rld_driver
Xbody 0 ela era rld body body_model

* Passive right leg, reference for rejection
Xpassive vdd 0 body_passive passive_leg

.control
save v(vdd) v(body) v(body_passive) vidd#branch
op
let body_error_mv = 1000*(v(body) - 0.5*v(vdd))
let idd_ua = 1e6*i(Vidd)
echo "body_error_mv = $&body_error_mv"
echo "idd_ua = $&idd_ua"

ac lin 1 50 50
let rejection_db = db(v(body_passive)/v(body))
echo "rejection_db = $&rejection_db"
.endc
.end
