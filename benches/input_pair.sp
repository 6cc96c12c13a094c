* rld_core input pair at the follower step's top: gm/Id, source-gate voltage and tail drop
.param cload=120p
.csparam supply={vdd}

* Supply and bias
VDD vdd 0 {vdd}
Xbias vdd 0 vbp vbn 0 rld_bias

* Follower held at the step's top
Vsrc src 0 {vdd/2+0.05}
Rsrc src inp 10k
Xdut vdd 0 inp out out vbp vbn 0 rld_core
Cload out 0 {cload}
Rload out 0 1meg

.control
op
let pair_id = abs(@m.xdut.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[id])
let pair_gm_over_id = @m.xdut.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm]/pair_id
let pair_vsg_v = v(xdut.x1.tail) - v(inp)
let tail_vsd_mv = (supply - v(xdut.x1.tail))*1000
echo "pair_gm_over_id = $&pair_gm_over_id"
echo "pair_vsg_v = $&pair_vsg_v"
echo "tail_vsd_mv = $&tail_vsd_mv"
.endc
.end
