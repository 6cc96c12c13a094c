* Mid-rail reference and common-mode network of the right-leg driver, for the driver model

* VMID against the supply, whose AC drive gives the filter's time constant
vdd vdd 0 dc {vdd} ac 1
xvref vdd 0 vmid 0 rld_vref

* Averaging resistors with both electrodes 0.1 V above SUM, and Cf driven from RLD
* Cf's top plate sits on SUM, as rld_freeze's closed switch leaves it in operation.
vcm cm 0 {vdd/2+0.1}
vsum sum 0 {vdd/2}
vrld rld 0 dc {vdd/2} ac 1
xcmnet cm cm sum sum rld 0 rld_cmnet

.control
set num_threads=1
save v(vdd) v(vmid) i(vsum) i(vrld)
op
let vmid_ratio = v(vmid)/v(vdd)
let r_eq_ohm = 0.1/i(vsum)
echo "vmid_ratio = $&vmid_ratio"
echo "r_eq_ohm = $&r_eq_ohm"
ac dec 5 100 100k
set wr_singlescale
set wr_vecnames
wrdata model_passives.txt v(vmid) i(vrld)
.endc

.end
