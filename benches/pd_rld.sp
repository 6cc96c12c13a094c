* Right-leg driver in power-down: current into RLD held at VSS and at VDD
.include $ROOT/ip/rld_driver.sp
.param rld_level=0
.csparam supply={vdd}

* Supply, already up
VDD vdd 0 {vdd}

* Power-down from the chip's logic
Vpd pd_source 0 pwl(0 0 10u 0 10.005u {vdd})
Rpd pd_source pd 1k

* Electrode buffers at mid-rail
Vbuffer buffer 0 {vdd/2}
Rela buffer ela 10k
Rera buffer era 10k

* RLD held by a source
Vrld rld 0 {rld_level}

Xdriver vdd 0 ela era rld vmid pd loff rld_driver

* M13 leaks from VDD into RLD at VSS, and M14 from RLD at VDD into VSS, so the two currents
* have opposite signs and the figure is the larger magnitude. SUM follows the buffers through
* R_eq Cf (57 us), and the window starts eight of those after PD rises.
.control
save i(Vrld)
tran 0.5u 0.6m 0 2u
meas tran rld_vss avg i(Vrld) from=0.5m to=0.6m
let rld_at_vss_na = 1e9*rld_vss
set at_vss = "$&rld_at_vss_na"
let end_vss = time[length(time)-1]
set vss_end = "$&end_vss"

alterparam rld_level=$&supply
reset
tran 0.5u 0.6m 0 2u
meas tran rld_vdd avg i(Vrld) from=0.5m to=0.6m
let rld_at_vdd_na = 1e9*rld_vdd
let at_vss = $at_vss
let vss_end = $vss_end
let rld_pd_na = max(abs(at_vss), abs(rld_at_vdd_na))

if time[length(time)-1] lt 0.5985e-3 or vss_end lt 0.5985e-3
  echo "Error: a transient ended before its measurement window"
else
  echo "rld_at_vss_na = $at_vss"
  print rld_at_vdd_na rld_pd_na
end
.endc
.end
