* Right-leg driver held in power-down through a supply ramp, with the body model
.include $ROOT/benches/body_model.sp
.param ramp=1m hold=0.2m

* Supply
VDD vdd 0 pwl(0 0 {ramp} {vdd})
Vidd vdd vdd_driver 0

* Power-down from the chip's logic, which follows the supply while its reset holds it and
* releases PD 0.2 ms after the ramp
Vpd pd_source 0 pwl(0 0 {ramp} {vdd} {ramp+hold} {vdd} {ramp+hold+5n} 0)
Rpd pd_source pd 1k

* The driver's cells as rld_driver places them, with the bias on its own supply ammeter, so
* that its branches can be told from the rest. A cell that rld_driver gains must be placed
* here as well.
Vbias vdd_driver vdd_bias 0
Xbias vdd_bias 0 vbp vbn pd rld_bias
Xvref vdd_driver 0 vmid pd rld_vref
Xcore vdd_driver 0 vmid sum rld vbp vbn pd rld_core
Xcmnet ela era sum cf rld 0 rld_cmnet
Xfreeze vdd_driver 0 sum cf vmid vbn pd rld_freeze
Xloff vdd_driver 0 sum vmid vbn pd loff rld_loff
Cwire_sum sum 0 20f
Cwire_vmid vmid 0 20f
Cwire_rld rld 0 50f

* Body and electrodes, RLD's current into them through Vrld
Vrld rld rld_load 0
Xbody 0 ela era rld_load body body_model

* Gear integration, because the trapezoidal rule leaves the supply current ringing by tens of
* nA between alternate time points.
.option method=gear

.control
save v(vdd) i(Vidd) v(pd) v(rld) v(vbn) i(Vrld) i(Vbias)
set wr_singlescale
set wr_vecnames
set numdgt=12

* The same ramp at two rates. The displacement current halves on the slower one and the
* conduction current does not, which measure/pd_ramp.py uses to take the first out.
tran 0.5u 1.25m 0 2u
wrdata ramp_1ms.txt v(vdd) i(Vidd) v(pd) v(rld) v(vbn) i(Vrld) i(Vbias)

alterparam ramp=2m
reset
tran 0.5u 2.25m 0 2u
wrdata ramp_2ms.txt v(vdd) i(Vidd) v(pd) v(rld) v(vbn) i(Vrld) i(Vbias)
.endc
.end
