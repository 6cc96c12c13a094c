* Common-mode sense network: averaging resistors, integrator with its zero, and the SUM to RLD capacitor
.subckt rld_cmnet ELA ERA SUM CF RLD VSS

* Averaging resistors
* Each side is five 0.9 MOhm units (w 0.35 um, l 900 um) in series, 4.5 MOhm, so R_eq = 2.25 MOhm.
* With Cf and Cs below, R_eq (Cf + Cs) is 57 us, an integrator of unity gain near 2.8 kHz at
* typical, which keeps 50 Hz rejection above 30 dB with R and C high at ss and 85 C. The resistor
* and MIM areas stay about equal, which is the least total area for a fixed R C.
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
* Twelve 30 x 30 um MIM units, 21.9 pF at typical. Cf and Cs together keep the 25.5 pF that sets
* the 50 Hz rejection. The bottom plate (c1) sits on the node between Cf and Rz, to keep its
* substrate capacitance off SUM. The top plate (CF) reaches SUM through rld_freeze's switch.
Xcf1 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf2 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf3 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf4 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf5 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf6 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf7 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf8 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf9 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf10 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf11 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcf12 CF ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Zero resistor Rz
* Eleven units of the averaging strings' unit (w 0.35 um, l 900 um) in series, 9.9 MOhm at
* typical. The same unit keeps Rz/R_eq at 4.4 over every corner, so the zero follows the
* crossover, and it lets the layout draw every string of this cell from one segment.
* Rz Cf is 217 us, a zero near 730 Hz. It lifts the margin with a resistive 1 MOhm electrode and
* 400 pF of body, whose pole sits near 330 Hz. A larger Rz gains little there and costs margin
* with wet electrodes and 400 pF, so 9.9 MOhm balances the two ends of the electrode grid.
Xrz1 ZERO RZ1 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz3 RZ2 RZ3 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz4 RZ3 RZ4 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz5 RZ4 RZ5 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz6 RZ5 RZ6 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz7 RZ6 RZ7 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz8 RZ7 RZ8 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz9 RZ8 RZ9 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz10 RZ9 RZ10 VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xrz11 RZ10 RLD VSS sky130_fd_pr__res_high_po w=0.35 l=900

* SUM to RLD capacitor Cs
* Two Cf units, 3.6 pF, across Cf and Rz. Above Rz Cf's zero the feedback from RLD to SUM
* through Rz alone falls to about 0.18, and with only the input and wire capacitance on SUM the
* amplifier's loop inside the driver rings near 190 kHz. Cs brings that feedback back towards 1
* above about 5 kHz, so the loop crosses near the amplifier's own unity-gain frequency. More Cs
* takes back the zero's phase lead with dry electrodes, less leaves the wet grid points short.
Xcs1 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcs2 SUM RLD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends rld_cmnet
