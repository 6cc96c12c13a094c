* Two-stage IFPC amplifier of the right-leg driver

.include rld_rfc.sp
.include rld_cs.sp

.subckt rld_core VDD VSS INP INN OUT VBP VBN PD
x1 VDD VSS INP INN OUT1 NFF VBP VBN rld_rfc
x2 VDD VSS OUT1 NFF OUT PD rld_cs
.ends rld_core
