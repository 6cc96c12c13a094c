* Right-leg driver: amplifier, bias, mid-rail reference and common-mode network
.subckt rld_driver VDD VSS ELA ERA RLD VMID

Xbias VDD VSS VBP VBN rld_bias
Xvref VDD VSS VMID rld_vref
Xcore VDD VSS VMID SUM RLD VBP VBN rld_core
Xcmnet ELA ERA SUM RLD VSS rld_cmnet

* Wire load estimates
Cwire_sum SUM VSS 20f
Cwire_vmid VMID VSS 20f
Cwire_rld RLD VSS 50f

.ends rld_driver
