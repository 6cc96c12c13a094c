* rld_core mismatch sample: loop gain at four loads, then the follower step, one draw
.param cload=120p

* Supply and bias
VDD vdd 0 {vdd}
Xbias vdd 0 vbp vbn 0 rld_bias

* Amplifier with its loop broken at OUT for .ac and closed for the step
* One instance serves both, so the loop gain and the step see the same mismatch draw. The
* series source carries the AC test signal and is a short in the transient.
* Each measured level is held 6 us, as in follower_step.
Vsrc src 0 pwl(0 {vdd/2} 0.5u {vdd/2} 0.505u {vdd/2-0.05} 2.5u {vdd/2-0.05} 2.505u {vdd/2+0.05}
+ 8.5u {vdd/2+0.05} 8.505u {vdd/2-0.05})
Rsrc src inp 10k
Xdut vdd 0 inp inn out vbp vbn 0 rld_core
Vinject inn out dc 0 ac 1
Cload out 0 {cload}
Rload out 0 1meg

.control
set wr_singlescale
set wr_vecnames
* Twelve digits, so that the solver's closely spaced time points stay distinct in the record
set numdgt=12

* Loop gain at each load
foreach load 60p 90p 120p 150p
  alterparam cload=$load
  reset
  save v(out) v(inn)
  ac dec 20 1m 100meg
  let loop = -v(out)/v(inn)
  wrdata loop_{$load}.txt loop
  destroy all
end

* Follower step at 120 pF
alterparam cload=120p
reset
save v(src) v(out)
* An end time on the 2 ns grid stalled some seeds at their last step, so the run ends a little past it.
tran 2n 14.61u 0 2n
* The last time point can repeat, so the record is resampled on the 2 ns grid.
linearize v(src) v(out)
wrdata step.txt v(src) v(out)
.endc
.end
