* Mid-rail reference: resistor divider and RC filter
.subckt rld_vref VDD VSS VMID PD

* Divider, about 1 uA at 1.8 V
* One unit of w 0.35 um and l 900 um is 0.9 MOhm at typical. Narrow high_po gives the most
* resistance per area, and the two halves are the same unit so that VMID tracks VDD/2.
Xtop VDD DIV VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xbot DIV BOT VSS sky130_fd_pr__res_high_po w=0.35 l=900

* Power-down switch
* Its on-resistance raises VMID by VDD/2 times its share of the divider, 0.05 mV at tt and
* 0.07 mV at ff_1v95_85c. A 20/0.15 um PMOS at the top instead leaked 0.3 uA at ff_1v95_85c
* when off. Off, the divider's top half takes DIV and VMID to VDD.
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter for one gate
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch BOT PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ L 0.5 keeps it out of short-channel leakage

* RC filter
* Two more units in series and four 30 x 30 um MIM units (7.3 pF) give a time constant of
* (0.45 + 1.8) MOhm x 7.3 pF, about 16 us at typical and 21 us with high R and C, under the
* 40 us that the start-up budget allows. VMID feeds gates only, so it carries no DC drop.
Xfilter1 DIV FILT VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xfilter2 FILT VMID VSS sky130_fd_pr__res_high_po w=0.35 l=900
Xcap1 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcap2 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcap3 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcap4 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends rld_vref
