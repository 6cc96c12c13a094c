* Lead-off flag thresholds: SUM swept slowly up and down through the window about VMID
.csparam supply={vdd}
.param middle={vdd/2}
.param span=0.15
.param shift=0
.param pd_at=1

* Supply, current sensed at the flag
VDD vdd 0 {vdd}
Vidd vdd vdd_loff 0

* Bias, reference and flag
Xbias vdd 0 vbp vbn pd rld_bias
Xvref vdd 0 vmid pd rld_vref
Xloff vdd_loff 0 sum vmid vbn pd loff rld_loff

* Power-down through its driver's impedance, held low for the sweep
Vpd pd_drive 0 pwl(0 0 {pd_at} 0 {pd_at+5n} {vdd})
Rpd pd_drive pd 1k

* Core's tail bias on VBP, as in the driver
Cload_vbp vbp vdd 2p

* SUM through the averaging network's 2.25 MOhm, with 1 pF for the core's input devices
* Hold at mid-rail, up to +150 mV, hold, down to -150 mV, hold, back to mid-rail, at 0.1 mV/us.
Vsweep sweep_base 0 pwl(0 {middle} 0.3m {middle} 1.8m {middle+span} 2.1m {middle+span}
+ 5.1m {middle-span} 5.4m {middle-span} 6.9m {middle} 7.2m {middle})
Vshift sweep sweep_base {shift}
Rsum sweep sum 2.25meg
Csum sum 0 1p

* Next stage, a digital input and its wire
Cload_loff loff 0 10f

.control
save v(vdd) v(sum) v(vmid) v(loff) vidd#branch
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1u 7.2m 0 2u

* A window past the end of the run reads 0 with no error, so a run cut short prints nothing.
if time[length(time)-1] lt 7.19e-3
  echo "Error: the transient ended before its last hold"
else
  meas tran idd_inside avg vidd#branch from=0.2m to=0.3m
  meas tran idd_above avg vidd#branch from=2.0m to=2.1m
  meas tran idd_below avg vidd#branch from=5.3m to=5.4m
  let idd_ua = 1e6*max(idd_inside, max(idd_above, idd_below))
  print idd_ua
end
wrdata loff_sweep.txt v(vdd) v(sum) v(vmid) v(loff)

* Power-down with SUM 150 mV above the window
alterparam shift={span}
alterparam pd_at=1m
reset
save v(loff) vidd#branch
tran 1u 1.5m 0 2u
if time[length(time)-1] lt 1.49e-3
  echo "Error: the power-down run ended early"
else
  meas tran loff_before find v(loff) at=0.9m
  meas tran loff_down max v(loff) from=1.1m to=1.5m
  meas tran idd_down avg vidd#branch from=1.2m to=1.5m
  let pd_loff_before_pct = 100*loff_before/$&supply
  let pd_loff_pct = 100*loff_down/$&supply
  let pd_idd_na = 1e9*idd_down
  print pd_loff_before_pct pd_loff_pct pd_idd_na
end
.endc
.end
