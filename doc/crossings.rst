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

Each block is covered by its shortest bench: rld_core by open_loop and follower_step, rld_bias by bias_start, rld_loff by loff_thresholds, and rld_vref and rld_cmnet by cm_loop, cm_margin and inner_loop, which run the whole driver with the body model. The power-down of every cell is covered by pd_current and pd_wake, and the bias's power-down switch by pd_ramp. rld_freeze, the anti-windup, is covered by wake_up_dry, which is pd_wake at the dry point (resistive 1 MOhm electrodes, 400 pF of body). Mismatch rows are left out.

``make crossings`` draws every cell and then runs::

   signoff sim signoff/crossings/rld_crossings.toml open_loop follower_step bias_start cm_loop pd_current pd_wake pd_ramp loff_thresholds cm_margin inner_loop --corner ff_1v60_85c,ss_1v95_m20c,sf_1v80_27c,fs_1v80_27c,ss_1v60_m20c_rc_low,ff_1v95_85c_rc_high --samples 0 -j 2 --out build/signoff/rld_crossings

The run folder holds spec/table.md and spec/values.csv, with each bench's records in spec/BENCH/CORNER (run.log, and post.log where the bench has a script). ``--corner`` takes the place of each row's own corners, so supply_current, cm_rejection, pd_supply_current_tt and loff_current, which are stated at the typical corner only, are held to their limits at every crossing too. The command exits non-zero when any row is missed. wake_up_dry carries its own electrode values, so pd_wake runs at the dry point in the same command and judges that row.

The run of this tree also had a second command, ``signoff sim signoff/crossings/rld_crossings.toml pd_wake --at relec=1meg --at celec=1p --at cbody=400p`` at the same crossings (``-j 4``, into build/signoff/rld_crossings_wake_dry, by hand, because make stopped after the first command failed). It gave the same six wake_up_dry figures, so the target no longer runs it. Its ``--at`` options applied to every row it ran, so its table also showed wake_up at the dry point, which is not that row's condition.

Results
-------

The figures below come from one run on this tree, with every cell drawn and every bench simulating the six extracted cells (rld_core, rld_bias, rld_vref, rld_cmnet, rld_freeze and rld_loff, extracted by Magic with capacitance only), and no mismatch. ``make crossings`` ran the command above with -j 2, and it exited non-zero, because rows are missed. The second command described above was run by hand and exited 0.

Missed figures are marked "(missed)". The table has every row of the run's table, so the stretch gain (dc_gain_high), cm_rejection_corners and pd_supply_current_tt now have rows of their own. No row changed status against the previous notes, whose runs had only the core extracted and came partly from an earlier tree.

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
     - 94.2
     - 101.0
     - 103.2
     - 98.9
     - 97.6
     - 94.5
   * - dc_gain_high, stretch (dB)
     - at least 110
     - 94.2 (missed)
     - 101.0 (missed)
     - 103.2 (missed)
     - 98.9 (missed)
     - 97.6 (missed)
     - 94.5 (missed)
   * - unity_gain_freq, 120 pF (MHz)
     - at least 1.5
     - 1.15 (missed)
     - 1.24 (missed)
     - 1.14 (missed)
     - 1.24 (missed)
     - 1.40 (missed)
     - 1.03 (missed)
   * - phase_margin, lowest of 60 to 150 pF (deg)
     - at least 55
     - 62.8
     - 63.9
     - 63.8
     - 62.7
     - 59.3
     - 67.1
   * - settling (ns), bench output
     - at most 1000
     - no value (see below)
     - 650
     - 712
     - no value (see below)
     - 587
     - 794
   * - slew_rate (V/us), bench output
     - at least 0.5, stretch
     - no value (see below)
     - 0.91
     - 0.87
     - no value (see below)
     - 1.08
     - 0.85
   * - supply_current (uA)
     - at most 120 (tt)
     - 120.5 (missed)
     - 108.5
     - 104.7
     - 122.1 (missed)
     - 112.8
     - 116.2
   * - cm_rejection (dB)
     - at least 30 (tt)
     - 34.1
     - 35.2
     - 34.7
     - 34.7
     - 37.6
     - 32.0
   * - cm_rejection_corners (dB)
     - at least 30
     - 34.1
     - 35.2
     - 34.7
     - 34.7
     - 37.6
     - 32.0
   * - cm_regulation (mV)
     - at most 5
     - 0.81
     - 0.80
     - 0.59
     - 0.99
     - 0.70
     - 1.09
   * - bias_start (us)
     - at most 20
     - 1.6
     - 3.4
     - 3.3
     - 1.8
     - 3.3
     - 1.5
   * - pd_supply_current_tt (nA)
     - at most 100 (tt)
     - 661 (missed)
     - 1.3
     - 1.4
     - 147 (missed)
     - 1.0
     - 732 (missed)
   * - pd_supply_current (nA)
     - at most 2000
     - 661
     - 1.3
     - 1.4
     - 147
     - 1.0
     - 732
   * - wake_up (us)
     - at most 1000
     - 188
     - 191
     - 196
     - 192
     - 166
     - 213
   * - cm_margin_dry (deg)
     - at least 45
     - 61.8
     - 60.6
     - 61.2
     - 61.2
     - 57.1
     - 63.6
   * - cm_margin_wet (deg)
     - at least 45
     - 58.3
     - 57.4
     - 57.8
     - 57.8
     - 55.9
     - 60.6
   * - inner_loop_margin, lower of 60 and 150 pF (deg)
     - at least 45
     - 71.8
     - 73.1
     - 72.8
     - 71.8
     - 70.0
     - 75.0
   * - loff_window (mV)
     - 25 to 100
     - 66.0
     - 48.4
     - 55.2
     - 56.7
     - 49.5
     - 64.5
   * - loff_hysteresis (mV)
     - at least 10
     - 31.1
     - 23.1
     - 26.4
     - 26.6
     - 23.4
     - 30.5
   * - loff_current (uA)
     - at most 1 (tt)
     - 0.88
     - 0.88
     - 0.83
     - 0.91
     - 0.96
     - 0.81
   * - loff_powerdown (% of VDD)
     - at most 10
     - 0.0026
     - 0.0016
     - 0.000038
     - 0.0015
     - 0.058
     - 0.0015

signoff marks settling and slew_rate "not measured", because two of their six runs gave no value, and then prints none of their figures, neither in spec/table.md nor in spec/values.csv. The figures at the other four crossings are therefore taken from follower_step's own lines in build/crossings.log. The previous notes gave these four figures without saying that the rows were not measured.

Every block works at every crossing except in one case. At ff_1v60_85c and fs_1v80_27c follower_step gives no value, because the follower cannot follow the slew step down to its bottom (VDD/2 - 0.35 V, so 0.45 and 0.55 V). Just before the rising edge at 18 us the output sits 14.6 and 12.5 mV above the input there, which is 14.2 and 11.9 mV more than at the step's top, where the output is within 1 mV of the input. The 400 mV edge then moves the output by only 385.79 and 388.15 mV, which is outside the 1% (4 mV) that measure/step.py allows, so the script refuses the record. At the bottom of the step the input devices run at a source-gate voltage of only 0.21 and 0.23 V, with the drains of the INP side at the NMOS diode level (NFF at 0.64 and 0.75 V). They are left with 15 and 31 mV of source-drain voltage, less than their VDSAT of 68 and 53 mV. These operating points come from scratch copies of this run's follower_step decks, on the same extracted cells, with the source held at the bottom. Swept the same way, the follower's error reaches 5 mV at an input of about 0.54 V at ff_1v60_85c and 0.60 V at fs_1v80_27c. An earlier scratch sweep of the schematic at the sign-off corner ss_1v60_85c put that limit at 0.44 V. The 100 mV settling steps about VDD/2 stay well in range at both crossings, but settling has no figure while its bench refuses the record, so the case is listed in signoff/pending.

The unity-gain frequency is missed at every crossing (1.03 to 1.40 MHz), the two ff crossings included. In the sign-off run with every cell extracted only ff_1v95_m20c and ff_1v95_85c meet it (1.54 to 1.58 MHz), and both pair the fast transistors with low resistors and capacitors. ff_1v95_85c_rc_high differs from ff_1v95_85c only in its high resistors and capacitors, and gives the lowest figure of all, 1.03 MHz. The highest, 1.40 MHz, is at ss_1v60_m20c_rc_low, cold and with low passives. The row is out of reach for this output stage and stands in signoff/pending.

The supply current at ff_1v60_85c and fs_1v80_27c is 120.5 and 122.1 uA, over the 120 uA that the specification states at the typical corner alone. signoff prints the row as missed because ``--corner`` replaces its corner, but these are figures beyond that row's own corner and not misses of the row. For the same reason pd_supply_current_tt, whose 100 nA holds at tt only, is printed as missed at the hot ff crossings (661 and 732 nA) and at fs_1v80_27c (147 nA). These figures are held to the 2 uA of every corner, which pd_supply_current meets at every crossing. cm_rejection is met at every crossing (32.0 dB at worst, at ff_1v95_85c_rc_high), and the lead-off comparator draws up to 0.96 uA at ss_1v60_m20c_rc_low, inside the 1 uA that is stated at tt. The stretch gain of 110 dB is missed at every crossing, as at every sign-off corner.

The loops keep their margins everywhere. The least are 59.3 deg for the amplifier alone with 150 pF and 55.9 deg for the common-mode loop with wet electrodes, both at ss_1v60_m20c_rc_low. wake_up takes 166 to 213 us, against 196 to 305 us in the previous notes, whose run came before rld_freeze and the bias's power-down switch.

Power-down ramp and dry wake-up
-------------------------------

pd_ramp holds PD high through 1 and 2 ms supply ramps, with rld_freeze and the bias's power-down switch in place, and wake_up_dry wakes the driver from power-down at the dry point. These rows come from the same run as the table above. The second command gave the same six wake_up_dry figures.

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
     - 734
     - 201
     - 137
     - 370
     - 178
     - 831
   * - pd_ramp_bias_current (nA)
     - at most 100
     - 25.7
     - 1.9
     - 1.8
     - 5.4
     - 1.6
     - 27.5
   * - pd_ramp_rld_current (nA)
     - at most 1000
     - 517
     - 596
     - 446
     - 857
     - 520
     - 614
   * - wake_up_dry (us)
     - at most 1000
     - 659
     - 760
     - 781
     - 760
     - 770
     - 612

The hot ff crossings draw the most during the ramp, 734 and 831 nA, at the top of the ramp. At the other four crossings the largest conduction current comes part way up, between 0.45 and 0.56 V of supply. RLD's current into its load peaks at 857 nA at fs_1v80_27c, the closest that any ramp row comes to its limit. The bias's own branches stay at leakage (27.5 nA at most, against about 0.5 uA a branch for a running beta multiplier), so the bias does not start while PD is held. The dry wake-up takes 612 to 781 us, slowest at sf_1v80_27c. The previous notes took these rows from a separate pd_ramp run and the second command, on an earlier tree with only the core extracted. Every figure they had is within 5 nA and 9 us of the one here. pd_ramp_bias_current is newer than those notes.
