* Common-mode sense network: averaging resistors and integrating capacitor
.subckt rld_cmnet ELA ERA SUM RLD VSS

* Averaging resistors
* Each side is five 0.9 MOhm units (w 0.35 um, l 900 um) in series, 4.5 MOhm, so R_eq = 2.25 MOhm.
* With Cf below, R_eq Cf is 57 us and the loop crosses over near 2.5 kHz at typical, which keeps
* 50 Hz rejection above 30 dB with R and C high at ss and 85 C. The resistor and MIM areas stay
* about equal, which is the least total area for a fixed R Cf.
XavgA1 ELA RA1 VSS sky130_fd_pr__res_high_po w=0.35 l=900
XavgA2 RA1 RA2 VSS sky130_fd_pr__res_high_po w=0.35 l=900
XavgA3 RA2 RA3 VSS sky130_fd_pr__res_high_po w=0.35 l=900
XavgA4 RA3 RA4 VSS sky130_fd_pr__res_high_po w=0.35 l=900
XavgA5 RA4 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=900

XavgB1 ERA RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=900
XavgB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=900
XavgB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=900
XavgB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=900
XavgB5 RB4 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=900

* Integrating capacitor Cf
* Fourteen 30 x 30 um MIM units, 25.5 pF at typical. The bottom plate (c1) sits on RLD, the
* driven node, to keep its substrate capacitance off SUM.
Xcf1 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf2 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf3 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf4 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf5 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf6 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf7 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf8 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf9 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf10 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf11 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf12 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf13 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf14 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends rld_cmnet
