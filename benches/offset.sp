* rld_core untrimmed input offset, follower at VDD/2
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

.control
save v(inp) v(out)
op
let offset = (v(out) - v(inp))*1000
echo "offset_mv = $&offset"
.endc
.end
