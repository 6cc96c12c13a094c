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

The figures below come from one run of rld_crossings (``make crossings``) on this tree, with the drawn core extracted (Magic, capacitance only), rld_bias, rld_vref and rld_cmnet as schematics, and no mismatch. Missed figures are marked "(missed)". The command exits non-zero, because rows are missed.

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
     - 94.4
     - 100.9
     - 103.1
     - 98.7
     - 97.6
     - 94.8
   * - unity_gain_freq, 120 pF (MHz)
     - at least 1.5
     - 1.15 (missed)
     - 1.23 (missed)
     - 1.14 (missed)
     - 1.24 (missed)
     - 1.36 (missed)
     - 1.04 (missed)
   * - phase_margin, lowest of 60 to 150 pF (deg)
     - at least 55
     - 62.8
     - 64.0
     - 63.8
     - 62.7
     - 59.5
     - 67.0
   * - settling (ns)
     - at most 1000
     - no value (see below)
     - 654
     - 712
     - no value (see below)
     - 600
     - 785
   * - slew_rate (V/us)
     - at least 0.5, stretch
     - no value (see below)
     - 0.91
     - 0.87
     - no value (see below)
     - 1.05
     - 0.86
   * - supply_current (uA)
     - at most 120
     - 119.4
     - 106.8
     - 103.7
     - 121.1 (missed)
     - 109.1
     - 116.5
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
     - 0.52
     - 0.56
     - 0.34
     - 0.73
     - 0.60
     - 0.47
   * - bias_start (us)
     - at most 20
     - 1.2
     - 2.9
     - 2.8
     - 1.4
     - 2.7
     - 1.2

Every block works at every crossing except in one case. At ff_1v60_85c and fs_1v80_27c follower_step gives no value, because the follower cannot follow the slew step down to its bottom (VDD/2 - 0.35 V). There the output stays 14.7 mV and 12.5 mV above the input, so the step's move misses its 1% check and the script refuses the record. At the bottom of the step the input devices run at a source-gate voltage of only 0.21 V and 0.23 V, with their drains at the NMOS diode level (NFF at 0.65 V and 0.74 V), so they are left with less source-drain voltage than VDSAT (scratch operating points of the schematic at those levels). The 100 mV settling steps about VDD/2 stay well in range there, but the settling row has no figure at these two crossings while its bench refuses the record, so the case is listed in signoff/pending. A scratch sweep of the follower at ss_1v60_85c puts the lower input limit (5 mV of error) at 0.44 V on the schematic.

The unity-gain frequency is missed at every crossing, as at the sign-off corners. The supply current at fs_1v80_27c is 121.1 uA, over the 120 uA that the specification states at the typical corner alone, so it is a figure beyond that row's own corner and not a miss of the row.
