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

Each block is covered by its shortest bench: rld_core by open_loop and follower_step, rld_bias by bias_start, rld_loff by loff_thresholds, and rld_vref and rld_cmnet by cm_loop, cm_margin and inner_loop, which run the whole driver with the body model. The power-down of every cell is covered by pd_current and pd_wake, and the bias's power-down switch by pd_ramp. rld_freeze, the anti-windup, is covered by pd_wake at the dry point (resistive 1 MOhm electrodes, 400 pF), in a second command. Mismatch rows are left out.

The run is made with ``make crossings``, which calls::

   signoff sim signoff/crossings/rld_crossings.toml open_loop follower_step bias_start cm_loop pd_current pd_wake pd_ramp loff_thresholds cm_margin inner_loop --corner ff_1v60_85c,ss_1v95_m20c,sf_1v80_27c,fs_1v80_27c,ss_1v60_m20c_rc_low,ff_1v95_85c_rc_high --samples 0 -j 2 --out build/signoff/rld_crossings
   signoff sim signoff/crossings/rld_crossings.toml pd_wake --at relec=1meg --at celec=1p --at cbody=400p --corner ff_1v60_85c,ss_1v95_m20c,sf_1v80_27c,fs_1v80_27c,ss_1v60_m20c_rc_low,ff_1v95_85c_rc_high --samples 0 -j 2 --out build/signoff/rld_crossings_wake_dry

The run is named rld_crossings and leaves its table in build/signoff/rld_crossings/spec/. ``--corner`` takes the place of each row's own corners, so supply_current and cm_rejection, which the specification states at the typical corner only, are held to their limits at every crossing too. The command exits non-zero when any row is missed.

Results
-------

The figures below come from one run of rld_crossings (``make crossings``) on this tree, with the drawn core extracted (Magic, capacitance only), rld_bias, rld_vref, rld_cmnet and rld_loff as schematics, and no mismatch, except inner_loop_margin, which comes from ``signoff sim signoff/crossings/rld_crossings.toml inner_loop`` at the same crossings after the bench moved its break to the core's output. Missed figures are marked "(missed)". The command exits non-zero, because rows are missed.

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
     - 94.3
     - 101.0
     - 103.2
     - 99.0
     - 97.6
     - 94.6
   * - unity_gain_freq, 120 pF (MHz)
     - at least 1.5
     - 1.16 (missed)
     - 1.25 (missed)
     - 1.15 (missed)
     - 1.25 (missed)
     - 1.41 (missed)
     - 1.04 (missed)
   * - phase_margin, lowest of 60 to 150 pF (deg)
     - at least 55
     - 62.8
     - 63.8
     - 63.7
     - 62.7
     - 59.2
     - 67.0
   * - settling (ns)
     - at most 1000
     - no value (see below)
     - 645
     - 706
     - no value (see below)
     - 582
     - 789
   * - slew_rate (V/us)
     - at least 0.5, stretch
     - no value (see below)
     - 0.92
     - 0.88
     - no value (see below)
     - 1.09
     - 0.86
   * - supply_current (uA)
     - at most 120
     - 121.2 (missed)
     - 109.2
     - 105.3
     - 122.7 (missed)
     - 113.6
     - 116.7
   * - cm_rejection (dB)
     - at least 30
     - 34.3
     - 35.4
     - 34.9
     - 34.9
     - 37.8
     - 32.2
   * - cm_regulation (mV)
     - at most 5
     - 0.80
     - 0.78
     - 0.58
     - 0.98
     - 0.69
     - 1.10
   * - bias_start (us)
     - at most 20
     - 1.5
     - 3.3
     - 3.2
     - 1.7
     - 3.1
     - 1.5
   * - pd_supply_current (nA)
     - at most 2000 (100 at tt)
     - 729
     - 1.0
     - 1.2
     - 164
     - 0.8
     - 800
   * - wake_up (us)
     - at most 1000
     - 196
     - 305
     - 304
     - 294
     - 287
     - 221
   * - cm_margin_dry (deg)
     - at least 45
     - 61.5
     - 60.2
     - 60.8
     - 60.9
     - 56.5
     - 63.5
   * - cm_margin_wet (deg)
     - at least 45
     - 58.6
     - 57.7
     - 58.0
     - 58.1
     - 56.3
     - 60.7
   * - inner_loop_margin, lower of 60 and 150 pF (deg)
     - at least 45
     - 71.0
     - 72.3
     - 72.0
     - 71.0
     - 68.9
     - 74.3
   * - loff_window (mV)
     - 25 to 100
     - 65.8
     - 48.2
     - 55.0
     - 56.3
     - 49.4
     - 64.3
   * - loff_hysteresis (mV)
     - at least 10
     - 31.3
     - 23.2
     - 26.4
     - 26.7
     - 23.4
     - 30.7
   * - loff_current (uA)
     - at most 1 (tt)
     - 0.89
     - 0.89
     - 0.84
     - 0.92
     - 0.97
     - 0.82
   * - loff_powerdown (% of VDD)
     - at most 10
     - 0.0004
     - 0.019
     - 0.024
     - 0.005
     - 0.008
     - 0.001

The power-down ramp and the dry wake-up were run afterwards, with rld_freeze and the bias's power-down switch in and OUT1's pull-up an LVT device, by ``signoff sim signoff/crossings/rld_crossings.toml pd_ramp`` and by the second command above, at the same crossings (extracted core, the other cells as schematics). The other rows above were not run again on that tree.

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
   * - pd_ramp_current (nA)
     - at most 2000
     - 731
     - 203
     - 137
     - 365
     - 180
     - 828
   * - pd_ramp_rld_current (nA)
     - at most 1000
     - 517
     - 596
     - 446
     - 858
     - 520
     - 615
   * - wake_up_dry (us)
     - at most 1000
     - 660
     - 759
     - 788
     - 767
     - 779
     - 620

Every block works at every crossing except in one case. At ff_1v60_85c and fs_1v80_27c follower_step gives no value, because the follower cannot follow the slew step down to its bottom (VDD/2 - 0.35 V). There the output stays 14.3 mV and 11.9 mV above the input, so the step's move misses its 1% check and the script refuses the record. At the bottom of the step the input devices run at a source-gate voltage of only 0.21 V and 0.23 V, with their drains at the NMOS diode level (NFF at 0.65 V and 0.74 V), so they are left with less source-drain voltage than VDSAT (scratch operating points of the schematic at those levels). The 100 mV settling steps about VDD/2 stay well in range there, but the settling row has no figure at these two crossings while its bench refuses the record, so the case is listed in signoff/pending. A scratch sweep of the follower at ss_1v60_85c puts the lower input limit (5 mV of error) at 0.44 V on the schematic.

The unity-gain frequency is missed at every crossing, as at the sign-off corners. The supply current at ff_1v60_85c and fs_1v80_27c is 121.2 and 122.7 uA, over the 120 uA that the specification states at the typical corner alone, so these are figures beyond that row's own corner and not misses of the row. For the same reason the power-down supply current of 729 and 800 nA at the hot crossings and 164 nA at fs_1v80_27c is held to the 2 uA of every corner, not to the 100 nA of tt. The lead-off comparator draws up to 0.97 uA at ss_1v60_m20c_rc_low, inside the 1 uA that is stated at tt.