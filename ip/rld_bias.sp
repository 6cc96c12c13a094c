* Constant-gm beta multiplier with start-up for the right-leg driver amplifier

.subckt rld_bias VDD VSS VBP VBN

* PMOS mirror, one unit each
xmp1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tail unit, weak inversion at 1 uA for 0.1 V headroom in M0
xmp2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode, same unit

* NMOS pair, 1:4
xmn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit, long for mirror accuracy
xmn2_1 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units set the ratio 4
xmn2_2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_3 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_4 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Degeneration resistor, about 68 kOhm for 1 uA per branch
xr1 NR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=68

* Start-up
* The pull-up gate sits on VBN, so it starves once the core runs and the
* branch then draws only tens of nA.
xms2 NS VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, high-Vt device
xms3 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink, holds NS low when running
xms1 VBP NS VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick from the PMOS diode into the NMOS diode

* Wire estimates
cw_vbp VBP VSS 10f
cw_vbn VBN VSS 10f
cw_nr NR VSS 5f
cw_ns NS VSS 2f

.ends rld_bias
