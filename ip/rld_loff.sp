* Lead-off flag: window comparator on SUM about VMID
.subckt rld_loff VDD VSS SUM VMID VBN PD LOFF

* Both comparators set their thresholds by the width ratio of their input pairs. In weak
* inversion a 4:1 pair trips at n UT ln 4 and, with the switched unit added to the weak side,
* releases at n UT ln 2, so both are PTAT like the bias itself.

* Power-down control
xpdb_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates at L 0.5, since L 0.15 PMOS leak tens of nA at ff and 85 C
xpdb_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_pass NB PDB VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes VBN, about 0.5 V
xnb_off NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NB to VSS whatever VBN does

* Upper comparator, SUM on the weak side
xu_tail TU NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the VBN unit's length, about 0.25 uA
xu_sum OU SUM TU VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input unit, W/L 8 keeps it in weak inversion
xu_hys XU SUM TU VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switched in while tripped
xu_ref_1 DU VMID TU VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units set the ratio 4
xu_ref_2 DU VMID TU VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu_ref_3 DU VMID TU VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu_ref_4 DU VMID TU VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu_switch OU UP XU VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries 0.1 uA at most, so the least width
xu_diode DU DU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the load adds under 1 mV of offset
xu_mirror OU DU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu_out_p UP OU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard threshold, off while OU sits near VDD
xu_out_n UP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ current-limited pull-down, so no crossover current

* Lower comparator, VMID on the weak side, sized as the upper one
xl_tail TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ref OL VMID TL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl_hys XL VMID TL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl_sum_1 DL SUM TL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl_sum_2 DL SUM TL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl_sum_3 DL SUM TL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl_sum_4 DL SUM TL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl_switch OL LO XL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_diode DL DL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_mirror OL DL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_out_p LO OL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_out_n LO NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down holds
* The tails and drains go to VDD rather than VSS. With the tails at VSS the input devices
* would turn on and pull the diodes low, which turns the loads on.
xu_hold_t TU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds carry no current, so the least width
xu_hold_d DU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu_hold_o OU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu_hold_x XU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu_hold_up UP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_hold_t TL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_hold_d DL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_hold_o OL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_hold_x XL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_hold_lo LO PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Combining gates
* UP and LO are held low in power-down, so LOFF needs no gate of its own on PD.
xin_p1 NOR UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS width for the series pair
xin_p2 INSIDE LO NOR VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_n1 INSIDE UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_n2 INSIDE LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p LOFF INSIDE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a digital input and its wire
xout_n LOFF INSIDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends rld_loff
