* rld_core IFPC zero and output pole from the operating point, follower with 120 pF
.param cload=120p
.csparam load={cload}

* Supply and bias
VDD vdd 0 {vdd}
Xbias vdd 0 vbp vbn 0 rld_bias

* Follower under test
Vsrc src 0 {vdd/2}
Rsrc src inp 10k
Xdut vdd 0 inp out out vbp vbn 0 rld_core
Cload out 0 {cload}
Rload out 0 1meg

* ngspice's .pz returns right-half-plane poles for this stable circuit, so z1 and p1 come from
* the nodal expressions at the operating point instead (measure/poles.py):
*   z1 = Gm1 gm13 / ((gmf - Gm1) Cc), Gm1 = (1+K) gm1, gmf = (sum gm14 / gm3n) gm1b / 2
*   p1 = gm13 / CL
.control
op

* K by KCL at XB: M2a and the cascode M6 feed the K mirror, whose diode is M3N
let i3n = @m.xdut.x1.xm3n.msky130_fd_pr__nfet_01v8[id]
let i2a = abs(@m.xdut.x1.xm2a.msky130_fd_pr__pfet_01v8_lvt[id])
let i6 = @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8[id]
let k = (i6 + i2a)/i3n

* M14's units are equal here (no mismatch), so their total gm scales from one unit by the
* current, and M14's total current comes from KCL at OUT (M13, M14 and the 1 MOhm load).
let gm1 = @m.xdut.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm1b = @m.xdut.x1.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm3n = @m.xdut.x1.xm3n.msky130_fd_pr__nfet_01v8[gm]
let gm13 = @m.xdut.x2.xm13.msky130_fd_pr__pfet_01v8_lvt[gm]
let i14 = abs(@m.xdut.x2.xm13.msky130_fd_pr__pfet_01v8_lvt[id]) - v(out)/1meg
let gm14 = @m.xdut.x2.xm14_1.msky130_fd_pr__nfet_01v8[gm]*i14/@m.xdut.x2.xm14_1.msky130_fd_pr__nfet_01v8[id]

let gm1_us = gm1*1e6
let gm13_us = gm13*1e6
let gm_forward_us = gm14/gm3n*gm1b/2*1e6
let cload_pf = load*1e12
echo "k = $&k"
echo "gm1_us = $&gm1_us"
echo "gm13_us = $&gm13_us"
echo "gm_forward_us = $&gm_forward_us"
echo "cload_pf = $&cload_pf"

* Cc is every capacitor of the Cc instances, however many units they hold
set altshow
echo "show table begin capacitors"
show c : capacitance
echo "show table end"
.endc
.end
