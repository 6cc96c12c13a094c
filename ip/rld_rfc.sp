* Recycling folded cascode first stage of the right-leg driver amplifier

.subckt rld_rfc VDD VSS INP INN OUT1 NFF VBP VBN

* Tail, 11 units from VBP
xm0_1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bias unit; L 2 keeps its current with 0.2 V across it
xm0_2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_4 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_6 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_7 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_8 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_9 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_10 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_11 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Input devices, well on the common source
xm1a XA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=16 ad=43.5 as=48.94 pd=311.6 ps=352.6 $ W/L 300 for weak inversion; L 1 for the VSG that keeps the step's bottom in range when hot
xm1b NFF INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=16 ad=43.5 as=48.94 pd=311.6 ps=352.6
xm2a XB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=16 ad=43.5 as=48.94 pd=311.6 ps=352.6
xm2b N4 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=16 ad=43.5 as=48.94 pd=311.6 ps=352.6

* K = 2 mirrors from the unit that M14 repeats
xm3n NFF NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96 $ 1.4 um2 at W/L 1.4: its area sets the offset, and over the 36 gates on NFF the NFF pole
xm3_1 XB NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm3_2 XB NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm4n N4 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=2 ad=0.812 as=0.812 pd=6.76 ps=6.76 $ same W/L, four times the area, since N4 carries only three gates
xm4_1 XA N4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=2 ad=0.812 as=0.812 pd=6.76 ps=6.76
xm4_2 XA N4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=2 ad=0.812 as=0.812 pd=6.76 ps=6.76

* Folding cascodes
xm5 OUT1 VCN XA VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.75 uA in weak inversion, so VCN leaves xmbp room at 1.6 V and cold
xm6 D VCN XB VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Cascoded PMOS load
xm7 PD D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ W/L 12, so D leaves M9 room at ff and hot; 48 um2 for offset
xm8 PO D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xm9 D VCP PD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2 $ weak inversion; L 2 keeps its gain with 0.15 V across it at ff and hot
xm10 OUT1 VCP PO VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2

* NMOS cascode bias, 0.5 uA
* Two stacked diodes put the folding nodes near the NFF level, so the four input
* devices and both K mirrors see nearly equal drain voltages.
xmbp VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half bias unit
xmcn1 VCN VCN NCN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ below M5's current density, so that VCN leaves xmbp room at 1.6 V and cold
xmcn2 NCN NCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near the M3N current density

* PMOS cascode bias, 0.5 uA
xmbn VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, 0.5 uA
xmcp1 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=4 nf=2 ad=1.015 as=1.015 pd=8.16 ps=8.16 $ diode at 20 times the cascodes' current density, so the load keeps about 0.15 V

.ends rld_rfc
