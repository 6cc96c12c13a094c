* Lead-off flag in steady operation: whole driver with the body model and its 50 Hz mains
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp

* Supply
VDD vdd 0 pwl(0 0 20u {vdd})

* Power-down held low through its driver's impedance
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* Driver with the body and its electrodes, mains as a 5 V sine through 200 pF
Xdriver vdd 0 ela era rld vmid pd loff rld_driver
Xbody 0 ela era rld body body_sized ac_volts=0 peak_volts=5

* Next stage, a digital input and its wire
Cload_loff loff 0 10f

.control
save v(vdd) v(loff) v(xdriver.sum) v(vmid) v(rld)
* 40 ms to settle (the electrode's slowest mode is 2.4 ms), then three periods
tran 10u 100m 0 10u

if time[length(time)-1] lt 99.9e-3
  echo "Error: the transient ended before its measurement window"
else
  let residue = v(xdriver.sum) - v(vmid)
  meas tran residue_high max residue from=40m to=100m
  meas tran residue_low min residue from=40m to=100m
  meas tran loff_peak max v(loff) from=40m to=100m
  meas tran rld_high max v(rld) from=40m to=100m
  meas tran rld_low min v(rld) from=40m to=100m
  let sum_residue_mv = 1000*max(abs(residue_high), abs(residue_low))
  let loff_peak_pct = 100*loff_peak/v(vdd)[length(time)-1]
  let rld_swing_mv = 500*(rld_high - rld_low)
  print sum_residue_mv rld_swing_mv loff_peak_pct
end
.endc
.end
