* Lead-off flag alone: SUM swept slowly up and down through the window about VMID
.include $ROOT/ip/rld_bias.sp
.param middle={vdd/2}
.param span=0.15

* Supply, and VMID from an ideal source at mid-rail
VDD vdd 0 {vdd}
Vmid vmid 0 {middle}

* Bias and flag, power-down held low
Xbias vdd 0 vbp vbn 0 rld_bias
Xloff vdd 0 sum vmid vbn 0 loff rld_loff

* Core's tail bias on VBP, as in the driver
Cload_vbp vbp vdd 2p

* SUM through the averaging network's 2.25 MOhm, with 1 pF for the core's input devices
* Hold at mid-rail, up to +150 mV, hold, down to -150 mV, hold, back to mid-rail, at 0.1 mV/us.
Vsweep sweep 0 pwl(0 {middle} 0.3m {middle} 1.8m {middle+span} 2.1m {middle+span}
+ 5.1m {middle-span} 5.4m {middle-span} 6.9m {middle} 7.2m {middle})
Rsum sweep sum 2.25meg
Csum sum 0 1p

* Next stage, a digital input and its wire
Cload_loff loff 0 10f

.control
save v(vdd) v(sum) v(vmid) v(loff)
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1u 7.2m 0 2u
if time[length(time)-1] lt 7.19e-3
  echo "Error: the transient ended before its last hold"
end
wrdata loff_sweep.txt v(vdd) v(sum) v(vmid) v(loff)
.endc
.end
