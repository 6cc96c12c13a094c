* Common-source second stage with the IFPC tail mirror and Miller capacitor

.subckt rld_cs VDD VSS OUT1 NFF OUT PD

* Power-down
* OUT1 at VDD and NFF at VSS turn M13 and M14 off, so RLD floats. M13 then leaks about
* 0.56 uA into RLD at 0 V at ff_1v95_85c, inside the 1 uA allowed, so it takes no source switch.
* A standard-threshold pull-up on OUT1 let M13's gate lag the supply by 0.1 to 0.15 V while PD
* followed a ramp, and RLD rose to 0.72 V at ff_1v95_85c.
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter for one gate
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdout1 OUT1 PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT like M13, so it holds M13 off from the first few hundred mV of a supply ramp; L 1, because at L 0.5 its leakage into OUT1 cost 1.1 dB of gain at ff_1v95_85c
xpdnff NFF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small beside the 36 gates on NFF

xm13 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.7 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ moderate inversion, so its VSG leaves the load cascodes room at ff and hot

* IFPC tail, N = 33 units of the M3N unit
xm14_1 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96 $ same unit as M3N, gate on NFF
xm14_2 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_3 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_4 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_5 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_6 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_7 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_8 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_9 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_10 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_11 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_12 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_13 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_14 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_15 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_16 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_17 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_18 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_19 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_20 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_21 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_22 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_23 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_24 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_25 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_26 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_27 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_28 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_29 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_30 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_31 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_32 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96
xm14_33 OUT NFF VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96

* Cc, 8 x 2.04 pF MIM
xcc_1 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 16.3 pF in all, for 55 deg with 150 pF on the drawn core at the fast corners
xcc_2 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc_3 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc_4 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc_5 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc_6 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc_7 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc_8 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends rld_cs
