* Open-loop response of the right-leg driver amplifier for the model fit, loop broken at the output

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rin mid inp 10k

xbias vdd 0 vbp vbn 0 rld_bias
xamp vdd 0 inp inn out vbp vbn 0 rld_core

* Loop break at the output, as in open_loop
vinject inn out dc 0 ac 1

cl out 0 120p
rl out 0 1meg

.control
set num_threads=1
save v(out) v(inn)
op
ac dec 40 1m 100meg
let loop = -v(out)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata model_loop.txt loop
.endc

.end
