* rld_core IFPC mirror ratio, all of M14 over M3N, follower at VDD/2
.param cload=120p

* Supply and bias
VDD vdd 0 {vdd}
Xbias vdd 0 vbp vbn 0 rld_bias

* Follower under test
Vsrc src 0 {vdd/2}
Rsrc src inp 10k
Xdut vdd 0 inp out out vbp vbn 0 rld_core
Cload out 0 {cload}
Rload out 0 1meg

* At DC, OUT carries only M13, M14 and the 1 MOhm load, so M14's total is taken by KCL and
* needs no count of its units.
.control
op
let i3n = @m.xdut.x1.xm3n.msky130_fd_pr__nfet_01v8[id]
let i13 = abs(@m.xdut.x2.xm13.msky130_fd_pr__pfet_01v8_lvt[id])
let i14 = i13 - v(out)/1meg
let mirror_ratio = i14/i3n
echo "mirror_ratio = $&mirror_ratio"
.endc
.end
