* Open-loop gain of the drawn amplifier core, loop broken at the output

.include $ROOT/ip/rld_bias.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rin mid inp 10k

xbias vdd 0 vbp vbn 0 rld_bias
xamp vdd 0 inp inn out vbp vbn 0 rld_core

* Loop break at the output, a series source between OUT and INN
vinject inn out dc 0 ac 1

cl out 0 120p
rl out 0 1meg

.control
save v(out) v(inn)
op
ac dec 40 1m 100meg
let loop = -v(out)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
.endc

.end
