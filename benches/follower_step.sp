* Follower steps of the right-leg driver amplifier, 100 mV for settling and 0.4 V for slew

.param cload=120p
.param low={vdd/2-0.05} high={vdd/2+0.05} deep={vdd/2-0.35}

vdd vdd 0 {vdd}
* Each measured level is held 6 us, so the settling tail is long finished at the next edge.
vsrc src 0 pwl(0 {low} 2u {low} 2.005u {high} 8u {high} 8.005u {low}
+ 14u {low} 14.005u {deep} 18u {deep} 18.005u {high} 24u {high} 24.005u {deep} 30u {deep})
rin src inp 10k

xbias vdd 0 vbp vbn 0 rld_bias
xamp vdd 0 inp out out vbp vbn 0 rld_core

cl out 0 {cload}
rl out 0 1meg

.control
save v(src) v(out)
* A 2 ns step limit keeps 1% settling resolved.
tran 2n 30u 0 2n
* The solver takes sub-femtosecond steps at the edges, which wrdata prints as
* repeated times, so the record is resampled on the 2 ns grid.
linearize v(src) v(out)
set wr_singlescale
set wr_vecnames
wrdata step.txt v(src) v(out)
.endc

.end
