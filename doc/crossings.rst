Crossings
=========

The five sign-off corners tie the supply and the passives to the transistors: slow transistors sit at 1.6 V with high resistors and capacitors, fast ones at 1.95 V with low ones. The specification's ranges also allow the other combinations, so we run the shortest bench of each block at six crossings of those ranges as well. These runs are outside CI and outside ``make signoff``, and their configuration (signoff/crossings/rld_crossings.toml) includes signoff/rld_driver.toml, so every figure is judged against the same limits as the locked rows.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_1v60_85c
     - ff
     - 1.6 V
     - 85 C
     - typical
   * - ss_1v95_m20c
     - ss
     - 1.95 V
     - -20 C
     - typical
   * - sf_1v80_27c
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs_1v80_27c
     - fs
     - 1.8 V
     - 27 C
     - typical
   * - ss_1v60_m20c_rc_low
     - ss
     - 1.6 V
     - -20 C
     - low
   * - ff_1v95_85c_rc_high
     - ff
     - 1.95 V
     - 85 C
     - high

Each block is covered by its shortest bench: rld_core by open_loop and follower_step, rld_bias by bias_start, and rld_vref and rld_cmnet by cm_loop, which runs the whole driver with the body model. Mismatch rows are left out.

The run is made with ``make crossings``, which calls::

   signoff sim signoff/crossings/rld_crossings.toml open_loop follower_step bias_start cm_loop --corner ff_1v60_85c,ss_1v95_m20c,sf_1v80_27c,fs_1v80_27c,ss_1v60_m20c_rc_low,ff_1v95_85c_rc_high --samples 0 -j 2 --out build/signoff/rld_crossings

The run is named rld_crossings and leaves its table in build/signoff/rld_crossings/spec/. ``--corner`` takes the place of each row's own corners, so supply_current and cm_rejection, which the specification states at the typical corner only, are held to their limits at every crossing too. The command exits non-zero when any row is missed.

Results
-------

The figures below come from one run of rld_crossings on the first-cut schematics with estimated wire loads and no mismatch. Nothing is drawn or extracted yet. The run will be repeated on the final circuit. Phase margin is the lowest of 60, 90, 120 and 150 pF, which was 150 pF at every crossing. Missed figures are marked with "(missed)".

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_1v60_85c
     - ss_1v95_m20c
     - sf_1v80_27c
     - fs_1v80_27c
     - ss_1v60_m20c_rc_low
     - ff_1v95_85c_rc_high
   * - dc_gain (dB)
     - at least 85
     - 71.7 (missed)
     - 97.3
     - 97.6
     - 82.3 (missed)
     - 95.3
     - 71.4 (missed)
   * - unity_gain_freq (MHz)
     - at least 1.5
     - 1.63
     - 1.43 (missed)
     - 1.42 (missed)
     - 1.70
     - 1.49 (missed)
     - 1.53
   * - phase_margin (deg)
     - at least 55
     - 58.5
     - 59.9
     - 59.4
     - 58.5
     - 55.9
     - 62.4
   * - settling (ns)
     - at most 1000
     - 506
     - 582
     - 589
     - 486
     - 562
     - 529
   * - slew_rate, stretch (V/us)
     - at least 0.5
     - 0.99
     - 1.19
     - 1.22
     - 1.44
     - 1.30
     - 1.35
   * - supply_current (uA)
     - at most 120
     - 133.3 (missed)
     - 97.4
     - 101.3
     - 129.4 (missed)
     - 92.7
     - 135.5 (missed)
   * - cm_rejection (dB)
     - at least 30
     - 31.4
     - 32.4
     - 32.0
     - 32.0
     - 34.9
     - 29.3 (missed)
   * - cm_regulation (mV)
     - at most 5
     - 0.19
     - 0.09
     - 0.08
     - 0.12
     - 0.06
     - 0.27
   * - bias_start (us)
     - at most 50
     - 4.7
     - 7.6
     - 7.9
     - 5.1
     - 26.2
     - 2.8

Every block works at every crossing. Each bench printed all of its figures, the body is held within 0.27 mV of mid-rail, and the bias starts from zero current within 26.2 us. The stretch row dc_gain_high (110 dB) is missed everywhere, as at the sign-off corners.

The misses group by the NMOS corner. With fast NMOS (ff_1v60_85c, fs_1v80_27c and ff_1v95_85c_rc_high) the DC gain falls to 71.4 to 82.3 dB and the driver draws 129 to 136 uA. That is the pattern of ff_1v95_85c, where the core current grows and a load cascode leaves saturation, but the operating points at the crossings have not been examined. With slow NMOS (ss_1v95_m20c and sf_1v80_27c) the unity-gain frequency is 1.42 to 1.43 MHz. At ss_1v60_m20c_rc_low it is 1.49 MHz, just under the limit, with the amplifier and bias drawing 90.8 uA (open_loop) against the 68 uA of core current that the design notes give for ss_1v60_m20c with high resistors, as expected of a bias whose current goes as 1/R. The only rejection miss is 29.3 dB at ff_1v95_85c_rc_high, the crossing with the highest R_avg Cf, and the loop there has not been broken and measured.
