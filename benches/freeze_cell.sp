* Anti-windup alone: conductance from SUM to CF as SUM is swept through VMID
.include $ROOT/ip/rld_bias.sp
.param middle={vdd/2}
.csparam low={vdd/2-0.3}
.csparam high={vdd/2+0.3}

* Supply, and VMID from an ideal source at mid-rail
VDD vdd 0 {vdd}
Vmid vmid 0 {middle}

* Bias and anti-windup, power-down held low
Xbias vdd 0 vbp vbn 0 rld_bias
Xfreeze vdd 0 sum cf vmid vbn 0 rld_freeze

* Core's tail bias on VBP, as in the driver
Cload_vbp vbp vdd 2p

* CF held 10 mV below SUM, so the switch carries 10 mV times its conductance
Vsum sum 0 {middle}
Vprobe cf sum -10m

.control
save v(sum) v(vmid) v(cf) i(vprobe)
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vsum $&low $&high 0.5m
wrdata freeze_sweep.txt v(vmid) v(cf) i(vprobe)
.endc
.end
