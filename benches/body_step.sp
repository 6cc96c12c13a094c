* Right-leg driver body recovery from a charge step through the body capacitance
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param relec=1meg celec=1p cbody=400p step=20m

* Supply
VDD vdd 0 {vdd}

Xdriver vdd 0 ela era rld vmid 0 loff rld_driver

* Body, as body_sized, with a step in place of the mains
* A 20 mV step behind Cbody puts about 8 pC on the body, which jumps by nearly 20 mV because
* the dry electrodes couple it to little else. The driver then pulls it back to its level.
Ccable rld 0 120p
Rcable rld 0 1meg
Xright rld body right_leg_sized relec={relec} celec={celec}
Xleft_arm body lead_la electrode_sized relec={relec} celec={celec}
Xright_arm body lead_ra electrode_sized relec={relec} celec={celec}
Xbuffer_la lead_la ela 0 electrode_buffer
Xbuffer_ra lead_ra era 0 electrode_buffer
Vdisturb source 0 pwl(0 0 500u 0 500.005u {step})
Cbody source body {cbody}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(body)
tran 0.5u 3m 0 1u
wrdata body_step.txt v(body)
.endc
.end
