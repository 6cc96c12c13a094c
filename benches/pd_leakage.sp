* rld_cs output devices in power-down, M13 at VSG = 0 and M14 at VGS = 0, RLD held at each rail
.include $ROOT/ip/rld_cs.sp
.csparam supply={vdd}

* Supply
VDD vdd 0 {vdd}

* Second stage in power-down, its own switches holding OUT1 at VDD and NFF at VSS
Vpd pd_source 0 {vdd}
Rpd pd_source pd 1k
Vout out 0 0
Xcs vdd 0 out1 nff out pd rld_cs

.control
op
let m13_na = 1e9*abs(@m.xcs.xm13.msky130_fd_pr__pfet_01v8_lvt[id])
let out_at_vss_na = 1e9*i(Vout)
echo "m13_na = $&m13_na"
echo "out_at_vss_na = $&out_at_vss_na"

alter Vout dc=$&supply
op
let m14_na = 33e9*abs(@m.xcs.xm14_1.msky130_fd_pr__nfet_01v8[id])
let out_at_vdd_na = 1e9*i(Vout)
echo "m14_na = $&m14_na"
echo "out_at_vdd_na = $&out_at_vdd_na"
.endc
.end
