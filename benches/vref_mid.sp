* Mid-rail reference alone: VMID against VDD/2 with the divider on
vdd vdd 0 {vdd}
vpd pd 0 0

xref vdd 0 vmid pd rld_vref

.control
save v(vdd) v(vmid)
op
let vmid_error_mv = 1000*abs(v(vmid) - 0.5*v(vdd))
print vmid_error_mv
.endc

.end
