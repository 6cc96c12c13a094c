* Follower steps of the right-leg driver amplifier for the model, 100 mV for settling and 0.4 V for slew

.param low={vdd/2-0.05} high={vdd/2+0.05} deep={vdd/2-0.35}

vdd vdd 0 {vdd}
* The same levels and timing as follower_step
vsrc src 0 pwl(0 {low} 2u {low} 2.005u {high} 8u {high} 8.005u {low}
+ 14u {low} 14.005u {deep} 18u {deep} 18.005u {high} 24u {high} 24.005u {deep} 30u {deep})
rin src inp 10k

xbias vdd 0 vbp vbn 0 rld_bias
xamp vdd 0 inp out out vbp vbn 0 rld_core

cl out 0 120p
rl out 0 1meg

.control
set num_threads=1
save v(src) v(out)
tran 2n 30u 0 2n
* resampled on the 2 ns grid, as in follower_step
linearize v(src) v(out)
set wr_singlescale
set wr_vecnames
wrdata step_spice.txt v(src) v(out)
.endc

.end
