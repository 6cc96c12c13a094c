* rld_core upper input limit as a follower, DC sweep upward from VDD/2
.param cload=120p
.csparam supply={vdd}

* Supply and bias
VDD vdd 0 {vdd}
Xbias vdd 0 vbp vbn rld_bias

* Follower under test
Vsrc src 0 {vdd/2}
Rsrc src inp 10k
Xdut vdd 0 inp out out vbp vbn rld_core
Cload out 0 {cload}
Rload out 0 1meg

.dc Vsrc {vdd/2} {vdd} 1m

.control
* Input pair at the step's top
let top = supply/2 + 0.05
alter vsrc dc=$&top
op
let pair_id = abs(@m.xdut.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[id])
let pair_gm_over_id = @m.xdut.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm]/pair_id
let pair_vsg_v = v(xdut.x1.tail) - v(inp)
let tail_vsd_mv = (supply - v(xdut.x1.tail))*1000
echo "pair_gm_over_id = $&pair_gm_over_id"
echo "pair_vsg_v = $&pair_vsg_v"
echo "tail_vsd_mv = $&tail_vsd_mv"

* Sweep upward from VDD/2
save v(inp) v(out)
run

* The limit is where the follower error has moved 1 mV from its value at VDD/2, so the offset drops out.
let error = v(out) - v(inp)
let drift = abs(error - error[0])
meas dc upper find v(inp) when drift=1m rise=1
let headroom = (upper - top)*1000
echo "upper_v = $&upper"
echo "headroom_mv = $&headroom"
.endc
.end
