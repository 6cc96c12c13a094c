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
save v(inp) v(out)
run

* The limit is where the follower error has moved 1 mV from its value at VDD/2, so the offset drops out.
let error = v(out) - v(inp)
let drift = abs(error - error[0])
meas dc upper find v(inp) when drift=1m rise=1
let headroom = (upper - supply/2 - 0.05)*1000
echo "upper_v = $&upper"
echo "headroom_mv = $&headroom"
.endc
.end
