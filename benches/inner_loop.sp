* Right-leg driver amplifier's loop inside the driver, broken at the core's output
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param cload=120p relec=10k celec=47n cbody=100p
.param voltage_ac=1 current_ac=0

* Supply
VDD vdd 0 {vdd}

* The driver's cells, wired as in rld_driver with its wire loads, and broken at the core's output
* Every path back to the core passes through its output, including the one through VMID, whose
* 2.25 MOhm source lets SUM and the core's inverting input move INP a little. A break at INN
* leaves that path closed, and at three crossings it read a resonance near 200 Hz with the
* phase passing +180 deg. A cell that rld_driver gains on SUM, VMID or RLD must be placed here
* as well. The voltage and the current runs both inject at the break, and loop_gain.py combines
* them, because the core's output impedance is close to the load's above a few MHz.
Xbias vdd 0 vbp vbn 0 rld_bias
Xvref vdd 0 vmid 0 rld_vref
Xcore vdd 0 vmid sum rld_out vbp vbn 0 rld_core
Xcmnet ela era sum cf rld 0 rld_cmnet
Xfreeze vdd 0 sum cf vmid vbn 0 rld_freeze
Xloff vdd 0 sum vmid vbn 0 loff rld_loff
Cwire_sum sum 0 20f
Cwire_vmid vmid 0 20f
Cwire_rld rld 0 50f
Vinject rld rld_out dc 0 ac {voltage_ac}
Iinject 0 rld_out dc 0 ac {current_ac}

* Body with the right-leg cable as cload
Ccable rld 0 {cload}
Rcable rld 0 1meg
Xright rld body right_leg_sized relec={relec} celec={celec}
Xleft_arm body lead_la electrode_sized relec={relec} celec={celec}
Xright_arm body lead_ra electrode_sized relec={relec} celec={celec}
Xbuffer_la lead_la ela 0 electrode_buffer
Xbuffer_ra lead_ra era 0 electrode_buffer
Xmains body 0 mains_sized cbody={cbody} ac_volts=0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(body)
op
let body_offset_mv = 1000*(v(body) - 0.5*v(vdd))
if abs(body_offset_mv) gt 20
  echo "Error: the body is not held at mid-rail at the operating point"
else
  * Voltage injection
  save v(rld) v(rld_out)
  ac dec 40 1m 100meg
  let loop = -v(rld_out)/v(rld)
  wrdata loop_voltage.txt loop

  * Current injection into the core's output, with the loop closed through Vinject
  alterparam voltage_ac=0
  alterparam current_ac=1
  reset
  save vinject#branch
  ac dec 40 1m 100meg
  let loop = (1 + i(vinject))/(-i(vinject))
  wrdata loop_current.txt loop
end
.endc
.end
