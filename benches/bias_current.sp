* Bias supply current, settled after a start from the zero-current state

* Supply, current sensed at the bias
VDD vdd 0 {vdd}
Vidd vdd vdd_bias 0

Xbias vdd_bias 0 vbp vbn 0 rld_bias

* Core gate load, as in the start-up bench
Cload_vbp vbp vdd 2p
Cload_vbn vbn 0 0.1p

* Zero-current state
* An operating point can land in the zero-current state of a beta multiplier, so the current
* is taken from a transient that the start-up kick must bring up. Its initial operating point
* holds every named node in that state, as the start-up bench does.
.ic v(vdd)={vdd} v(vdd_bias)={vdd} v(vbp)={vdd} v(vbn)=0
.ic v(xbias.vddb)={vdd} v(xbias.g)={vdd} v(xbias.s)={vdd} v(xbias.ns)=0 v(xbias.nu)={vdd} v(xbias.pdb)={vdd}
.ic v(xbias.sp1)={vdd} v(xbias.sp2)={vdd} v(xbias.na1)=0 v(xbias.na2)=0 v(xbias.nb1)=0
.ic v(xbias.nb2)=0 v(xbias.nc1)=0 v(xbias.nc2)=0

* Gear integration, because the trapezoidal rule leaves the supply current ringing
* between alternate time points after the start.
.option method=gear

.control
save vidd#branch v(vbp) v(vbn)
tran 20n 60u 0 20n

* The bias is up within 5 us at every corner, so both windows sit on the settled current.
meas tran idd avg vidd#branch from=50u to=60u
meas tran idd_early avg vidd#branch from=30u to=40u
meas tran vbp_v avg v(vbp) from=50u to=60u
meas tran vbn_v avg v(vbn) from=50u to=60u
let idd_ua = 1e6*idd
let idd_drift_na = 1e9*(idd - idd_early)

if time[length(time)-1] lt 59.9e-6
  echo "Error: the transient ended before its measurement window"
else
  print idd_ua idd_drift_na vbp_v vbn_v
end
.endc
.end
