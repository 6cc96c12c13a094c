* Right-leg driver supply current in power-down, with the body model
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp

* Supply
VDD vdd 0 pwl(0 0 20u {vdd})
Vidd vdd vdd_driver 0

* Power-down from the chip's logic, raised once the driver runs
Vpd pd_source 0 pwl(0 0 200u 0 200.005u {vdd})
Rpd pd_source pd 1k

* Driver with the body and its electrodes
Xdriver vdd_driver 0 ela era rld vmid pd loff rld_driver
Xbody 0 ela era rld body body_model

* Gear integration, because the trapezoidal rule leaves the supply current ringing by tens of
* nA between alternate time points, which is more than the whole figure at tt.
.option method=gear

.control
save v(vdd) v(rld) vidd#branch
tran 0.5u 2m 0 2u

* RLD falls through its 1 MOhm load for about 0.4 ms after PD rises, and Cc draws current
* from OUT1's switch as it goes. At 1.6 ms after PD the figure at tt is within 0.5 nA of its
* value at 4 ms.
meas tran idd avg i(Vidd) from=1.8m to=2m
meas tran rld_v avg v(rld) from=1.8m to=2m
let idd_pd_na = 1e9*idd

if time[length(time)-1] lt 1.998e-3
  echo "Error: the transient ended before its measurement window"
else
  print idd_pd_na rld_v
end
.endc
.end
