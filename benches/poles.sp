* rld_core IFPC zero and output pole from the operating point, follower with 120 pF
.param cload=120p
.csparam load={cload}

* Supply and bias
VDD vdd 0 {vdd}
Xbias vdd 0 vbp vbn rld_bias

* Follower under test
Vsrc src 0 {vdd/2}
Rsrc src inp 10k
Xdut vdd 0 inp out out vbp vbn rld_core
Cload out 0 {cload}
Rload out 0 1meg

* ngspice's .pz returns right-half-plane poles for this stable circuit, so z1 and p1 come from
* the nodal expressions at the operating point instead:
*   z1 = Gm1 gm13 / ((gmf - Gm1) Cc), Gm1 = (1+K) gm1, gmf = (sum gm14 / gm3n) gm1b / 2
*   p1 = gm13 / CL
.control
op
let gm1 = @m.xdut.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm1b = @m.xdut.x1.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm3n = @m.xdut.x1.xm3n.msky130_fd_pr__nfet_01v8[gm]
let gm13 = @m.xdut.x2.xm13.msky130_fd_pr__pfet_01v8_lvt[gm]

* M14's units are equal here (no mismatch), so their total gm scales from one unit by the
* current, and M14's total current comes from KCL at OUT (M13, M14 and the 1 MOhm load).
let i14 = abs(@m.xdut.x2.xm13.msky130_fd_pr__pfet_01v8_lvt[id]) - v(out)/1meg
let gm14 = @m.xdut.x2.xm14_1.msky130_fd_pr__nfet_01v8[gm]*i14/@m.xdut.x2.xm14_1.msky130_fd_pr__nfet_01v8[id]

* K and the count of Cc units follow rld_rfc and rld_cs
let k = 2
let cc = 0
let unit = 1
repeat 8
  let cc = cc + @c.xdut.x2.xcc_{$&unit}.c1[capacitance]
  let unit = unit + 1
end

let gm_first = (1 + k)*gm1
let gm_forward = gm14/gm3n*gm1b/2
let z1_mhz = gm_first*gm13/((gm_forward - gm_first)*cc)/(2*pi)/1e6
let p1_mhz = gm13/load/(2*pi)/1e6
let cc_pf = cc*1e12
echo "z1_mhz = $&z1_mhz"
echo "p1_mhz = $&p1_mhz"
let ratio = gm_forward/gm_first
echo "gmf_over_gm1 = $&ratio"
echo "cc_pf = $&cc_pf"
.endc
.end
