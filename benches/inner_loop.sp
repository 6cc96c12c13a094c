* Right-leg driver amplifier's loop inside the driver, broken at the core's inverting input
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param cload=120p relec=10k celec=47n cbody=100p
.param voltage_ac=1 current_ac=0

* Supply
VDD vdd 0 {vdd}

* The driver's cells, wired as in rld_driver with its wire loads, and broken between SUM and INN
* The break sits inside the driver, so a cell that rld_driver gains on SUM or RLD must be placed
* here as well. The voltage and the current run both inject at the break, and loop_gain.py
* combines them. A voltage injection alone reads 8 to 10 deg too much margin here, and no
* crossing at all once Cs is missing, because SUM's own capacitance is small against the core's
* input capacitance.
Xbias vdd 0 vbp vbn 0 rld_bias
Xvref vdd 0 vmid 0 rld_vref
Xcore vdd 0 vmid inn rld vbp vbn 0 rld_core
Xcmnet ela era sum rld 0 rld_cmnet
Xloff vdd 0 sum vmid vbn 0 loff rld_loff
Cwire_sum sum 0 20f
Cwire_vmid vmid 0 20f
Cwire_rld rld 0 50f
Vinject inn sum dc 0 ac {voltage_ac}
Iinject 0 sum dc 0 ac {current_ac}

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
  save v(inn) v(sum)
  ac dec 40 1m 100meg
  let loop = -v(sum)/v(inn)
  wrdata loop_voltage.txt loop

  * Current injection into SUM, with the loop closed through Vinject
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
