* Right-leg driver common-mode loop gain at one electrode and body point, loop broken at RLD
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param relec=1meg celec=1p cbody=400p

* Supply
VDD vdd 0 {vdd}

* Loop break at RLD, as in cm_loop_gain
* The series source sits between the driver's output and the body's right-leg cable, so the
* amplifier's loop through Cf, Rz and Cs stays closed and only the path through the body is cut.
Xdriver vdd 0 ela era rld_driver vmid 0 loff rld_driver
Vinject rld rld_driver dc 0 ac 1
Xbody 0 ela era rld body body_sized relec={relec} celec={celec} cbody={cbody} ac_volts=0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(body)
op
let body_offset_mv = 1000*(v(body) - 0.5*v(vdd))
if abs(body_offset_mv) gt 20
  echo "Error: the body is not held at mid-rail at the operating point"
else
  save v(rld) v(rld_driver)
  ac dec 40 1m 1meg
  let loop = -v(rld_driver)/v(rld)
  wrdata loop.txt loop
end
.endc
.end
