Unity-gain frequency, attempt 3: Cc 11.2 pF with M13 300/0.7 um
================================================================

The second attempt's bias and first stage, with M13 back to 300/0.7 um and Cc raised to 11.2 pF, to give the fast corners their phase margin back.

As for the second attempt, the scratch tree was not kept, and commit 84bf29d is resized to the attempt's Cc (eight MIM units of 26.23 x 26.23 um) and run (schematic with estimated wire loads)::

   doc/attempts/rerun.sh pmos_bias_cc11p2 build/attempts/pmos_bias_cc11p2

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover, 120 pF
     - Phase margin, 150 pF
     - Amplifier current
   * - tt_1v80_27c
     - 1.61 MHz
     - 57.7 deg
     - 110.7 uA
   * - ss_1v60_m20c
     - 1.26 MHz
     - 61.3 deg
     - 80.6 uA
   * - ss_1v60_85c
     - 1.23 MHz
     - 61.3 deg
     - 100.0 uA
   * - ff_1v95_m20c
     - 2.15 MHz
     - 54.3 deg
     - 130.3 uA
   * - ff_1v95_85c
     - 1.98 MHz
     - 53.8 deg
     - 150.1 uA

The whole driver draws 112.6 uA at tt (cm_loop). Raising Cc by 14% took 9% off the slow corners' crossover and gave back 3.6 deg at the fast corners, which still miss 55 deg. When the attempt was made, its own tree gave 1.26 MHz at ss_1v60_85c and 55.8 deg at ff_1v95_85c. With the second attempt it shows the trade: the slow corners' crossover and the fast corners' margin move together with Cc.
