* Right-leg driver with the body model, powered down for 1 ms and woken again
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp

* Supply
VDD vdd 0 pwl(0 0 20u {vdd})

* Power-down from the chip's logic, high from 0.5 to 1.5 ms
Vpd pd_source 0 pwl(0 0 0.5m 0 0.500005m {vdd} 1.5m {vdd} 1.500005m 0)
Rpd pd_source pd 1k

* Driver with the body and its electrodes
Xdriver vdd 0 ela era rld vmid pd loff rld_driver
Xbody 0 ela era rld body body_model

.control
save v(vdd) v(body) v(pd) v(rld)
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.5u 2.6m 0 2u

* RLD driven, then released into its 1 MOhm load
meas tran rld_running avg v(rld) from=0.4m to=0.5m
meas tran rld_released find v(rld) at=1.5m
let rld_running_mv = 1000*rld_running
let rld_released_mv = 1000*rld_released
if time[length(time)-1] lt 2.599e-3
  echo "Error: the transient ended before the wake-up was recorded"
else
  print rld_running_mv rld_released_mv
end
wrdata toggle.txt v(vdd) v(body) v(pd)
.endc
.end
