* Right-leg driver: amplifier, bias, mid-rail reference, common-mode network, anti-windup and lead-off flag
.subckt rld_driver VDD VSS ELA ERA RLD VMID PD LOFF

Xbias VDD VSS VBP VBN PD rld_bias
Xvref VDD VSS VMID PD rld_vref
Xcore VDD VSS VMID SUM RLD VBP VBN PD rld_core
Xcmnet ELA ERA SUM CF RLD VSS rld_cmnet
Xfreeze VDD VSS SUM CF VMID VBN PD rld_freeze
Xloff VDD VSS SUM VMID VBN PD LOFF rld_loff

.ends rld_driver
