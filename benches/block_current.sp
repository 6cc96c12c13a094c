* Right-leg driver supply current by block, whole driver with the body model
.include $ROOT/benches/body_model.sp
* The core's two stages, which signoff does not list as cells
.include $ROOT/ip/rld_rfc.sp
.include $ROOT/ip/rld_cs.sp

* Supply
VDD vdd 0 pwl(0 0 20u {vdd})
Vidd vdd vdd_driver 0

* The driver's cells as rld_driver places them, each block on its own supply ammeter.
* rld_core is split into its two stages, so this bench is the schematic only.
Vbias vdd_driver vdd_bias 0
Vvref vdd_driver vdd_vref 0
Vfirst vdd_driver vdd_first 0
Vsecond vdd_driver vdd_second 0
Vloff vdd_driver vdd_loff 0
Vfreeze vdd_driver vdd_freeze 0

Xbias vdd_bias 0 vbp vbn 0 rld_bias
Xvref vdd_vref 0 vmid 0 rld_vref
Xfirst vdd_first 0 vmid sum out1 nff vbp vbn rld_rfc
Xsecond vdd_second 0 out1 nff rld 0 rld_cs
Xcmnet ela era sum cf rld 0 rld_cmnet
Xfreeze vdd_freeze 0 sum cf vmid vbn 0 rld_freeze
Xloff vdd_loff 0 sum vmid vbn 0 loff rld_loff

* Wire load estimates of rld_driver
Cwire_sum sum 0 20f
Cwire_vmid vmid 0 20f
Cwire_rld rld 0 50f

* Body and electrodes
Xbody 0 ela era rld body body_model

.control
save vidd#branch vbias#branch vvref#branch vfirst#branch vsecond#branch vloff#branch vfreeze#branch v(rld)
tran 0.5u 1.5m 0 2u

meas tran idd avg i(Vidd) from=1.3m to=1.5m
meas tran ibias avg i(Vbias) from=1.3m to=1.5m
meas tran ivref avg i(Vvref) from=1.3m to=1.5m
meas tran ifirst avg i(Vfirst) from=1.3m to=1.5m
meas tran isecond avg i(Vsecond) from=1.3m to=1.5m
meas tran iloff avg i(Vloff) from=1.3m to=1.5m
meas tran ifreeze avg i(Vfreeze) from=1.3m to=1.5m
meas tran vout avg v(rld) from=1.3m to=1.5m

* The 1 MOhm of the cable is the only DC path out of RLD, so its current is taken from the
* output's level and stays inside the second stage's total.
let idd_ua = 1e6*idd
let idd_bias_ua = 1e6*ibias
let idd_vref_ua = 1e6*ivref
let idd_first_stage_ua = 1e6*ifirst
let idd_second_stage_ua = 1e6*isecond
let idd_loff_ua = 1e6*iloff
let idd_freeze_ua = 1e6*ifreeze
let idd_load_ua = 1e6*vout/1e6
let idd_rest_ua = idd_ua - idd_bias_ua - idd_vref_ua - idd_first_stage_ua - idd_second_stage_ua - idd_loff_ua - idd_freeze_ua

if time[length(time)-1] lt 1.4985e-3
  echo "Error: the transient ended before its measurement window"
else
  print idd_ua idd_bias_ua idd_vref_ua idd_first_stage_ua idd_second_stage_ua idd_loff_ua idd_freeze_ua idd_load_ua idd_rest_ua
end
.endc
.end
