* Open-loop gain of the right-leg driver amplifier, loop broken at the output

.param cload=120p

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rin mid inp 10k

xbias vdd 0 vbp vbn 0 rld_bias
xamp vdd 0 inp inn out vbp vbn 0 rld_core

* Loop break at the output: a series source injects the test signal between OUT and INN,
* and DC closes through it. The inductor and 1 F break used before left the extracted core's
* loop gain rippling by several dB near crossover, from an ill-conditioned matrix.
vinject inn out dc 0 ac 1

cl out 0 {cload}
rl out 0 1meg

.control
save v(out) v(inn) i(vdd)
op
* The 1 MOhm load current is not the amplifier's own, so it is taken out.
let idd_amp_ua = (-i(vdd) - v(out)/1e6)*1e6
print idd_amp_ua

ac dec 40 1m 100meg
let loop = -v(out)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
.endc

.end
