* Right-leg driver common-mode rejection against frequency, 1 Hz to 10 kHz
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp

* Supply
VDD vdd 0 {vdd}

* Driver with the body and its electrodes
Xdriver vdd 0 ela era rld vmid 0 loff rld_driver
Xbody 0 ela era rld body body_sized

* Passive right leg, reference for rejection
Xpassive vdd 0 body_passive passive_sized

.control
save v(vdd) v(body) v(body_passive) vdd#branch
op
let body_offset_mv = 1000*(v(body) - 0.5*v(vdd))
let idd_ua = -1e6*vdd#branch
print body_offset_mv idd_ua

* The op can land in the bias's zero-current state, so a body that is not held at mid-rail
* leaves no record and the measurement fails.
if abs(body_offset_mv) gt 20
  echo "Error: the body is not held at mid-rail at the operating point"
else
  save v(body) v(body_passive)
  ac dec 10 1 10k
  set wr_singlescale
  set wr_vecnames
  wrdata rejection.txt v(body) v(body_passive)

  ac lin 1 50 50
  let rejection_50hz_db = db(v(body_passive)/v(body))
  print rejection_50hz_db
end
.endc
.end
