* Right-leg driver common-mode loop gain, loop broken at RLD, over electrode and body capacitance
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp
.param relec=51k celec=47n cbody=200p

* Supply
VDD vdd 0 {vdd}

* Loop break at RLD: a series source between the driver's output and the body's right-leg
* cable carries the test signal, and DC closes through it. The driver's output impedance, with
* Cf closing the integrator, is far below the cable's and the body's.
Xdriver vdd 0 ela era rld_driver vmid 0 loff rld_driver
Vinject rld rld_driver dc 0 ac 1
Xbody 0 ela era rld body body_sized relec={relec} celec={celec} cbody={cbody} ac_volts=0

.control
set wr_singlescale
set wr_vecnames

* Wet electrodes (47 nF across R) and resistive ones (1 pF)
foreach celec 47n 1p
  foreach relec 10k 51k 200k 1meg
    foreach cbody 100p 200p 400p
      alterparam celec=$celec
      alterparam relec=$relec
      alterparam cbody=$cbody
      reset
      save v(vdd) v(body)
      op
      let body_offset_mv = 1000*(v(body) - 0.5*v(vdd))
      if abs(body_offset_mv) gt 20
        echo "Error: the body is not held at mid-rail at the operating point"
      else
        save v(rld) v(rld_driver)
        ac dec 20 1m 1meg
        let loop = -v(rld_driver)/v(rld)
        wrdata loop_{$celec}_{$relec}_{$cbody}.txt loop
      end
      destroy all
    end
  end
end
.endc
.end
