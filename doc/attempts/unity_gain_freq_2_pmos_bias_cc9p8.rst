Unity-gain frequency, attempt 2: PMOS-referenced bias, Cc 9.8 pF
=================================================================

The bias became a PMOS-referenced beta multiplier whose reference devices run at the input devices' current density, so that gm follows 1/R. The input devices went to 150/0.5 um, M13 to 400/0.7 um and Cc down to 9.8 pF, to buy crossover at the slow corners.

The tree of this attempt was a scratch version that was not kept. Its bias and first stage are those of commit 84bf29d, which landed after it with M13 at 300/0.7 um and Cc at 12 pF. For this record that commit is resized to the attempt's M13 and Cc (eight MIM units of 24.43 x 24.43 um) and run (schematic with estimated wire loads)::

   doc/attempts/rerun.sh pmos_bias_cc9p8 build/attempts/pmos_bias_cc9p8

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover, 120 pF
     - Phase margin, 150 pF
     - Amplifier current
   * - tt_1v80_27c
     - 1.77 MHz
     - 54.0 deg
     - 110.7 uA
   * - ss_1v60_m20c
     - 1.39 MHz
     - 57.5 deg
     - 80.6 uA
   * - ss_1v60_85c
     - 1.36 MHz
     - 57.6 deg
     - 100.0 uA
   * - ff_1v95_m20c
     - 2.35 MHz
     - 50.6 deg
     - 130.3 uA
   * - ff_1v95_85c
     - 2.17 MHz
     - 50.2 deg
     - 150.1 uA

The whole driver draws 112.6 uA at tt (cm_loop). The slow corners still miss 1.5 MHz by 7 to 9%, while the fast corners and tt lose the 55 deg margin with 150 pF. When the attempt was made, its own tree gave 1.38 MHz at ss_1v60_85c and 52.7 deg at ff_1v95_85c (the design notes of that time). The bias now holds the slow corners at 0.73 and 0.90 of the tt current, so R and Cc set the rest of the spread.
