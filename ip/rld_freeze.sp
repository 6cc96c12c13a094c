* Anti-windup: Cf's switch, opened while SUM is far outside the lead-off window
.subckt rld_freeze VDD VSS SUM CF VMID VBN PD

* SUM leaves VMID by more than a few millivolts only while RLD is railed, and then Cf would
* integrate the whole error. Two comparators of the lead-off flag's kind, with a 16:1 input
* ratio in place of 4:1, trip at n UT ln 16 from VMID, twice the flag's window at every
* corner, and open Cf's path while SUM is beyond either side, so that Cf keeps the state it had.
* They have no hysteresis: the switch's gate passes through mid-supply slowly, which eases Cf
* back in as SUM returns.

* Power-down control
xpdb_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates at L 0.5, as in the flag
xpdb_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_pass NB PDB VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_off NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Upper comparator, SUM on the weak side
xu_tail TU NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the VBN unit's length, about 0.12 uA
xu_sum OU SUM TU VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 0.5 against the four units' 8 sets the ratio 16
xu_ref_1 DU VMID TU VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu_ref_2 DU VMID TU VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu_ref_3 DU VMID TU VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu_ref_4 DU VMID TU VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu_diode DU DU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu_mirror OU DU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu_out_p UP OU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu_out_n UP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ current-limited pull-down

* Lower comparator, VMID on the weak side
xl_tail TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ref OL VMID TL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_sum_1 DL SUM TL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_sum_2 DL SUM TL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_sum_3 DL SUM TL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_sum_4 DL SUM TL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_diode DL DL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_mirror OL DL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_out_p LO OL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_out_n LO NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down holds, to VDD for the same reason as in the flag
xu_hold_t TU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu_hold_d DU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu_hold_o OU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu_hold_up UP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_hold_t TL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_hold_d DL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_hold_o OL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_hold_lo LO PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Switch gate, high while SUM is inside both thresholds
* UP and LO are held low in power-down, so the switch stays closed there as Cf always was.
xin_p1 NOR UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_p2 CLOSE LO NOR VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_n1 CLOSE UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_n2 CLOSE LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cf's switch
* An NMOS alone: SUM sits at VMID while it conducts, and the least of SUM and CF is its source,
* so it stays off at any SUM while its gate is low. A PMOS would forward-bias its drain into
* the n-well once RLD railed high lifts CF above VDD. Body effect at VMID leaves it near
* threshold at ss_1v60_m20c, and W/L 8 keeps it far below Rz there.
xswitch SUM CLOSE CF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rld_freeze
