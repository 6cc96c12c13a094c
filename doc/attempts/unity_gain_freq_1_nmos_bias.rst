Unity-gain frequency, attempt 1: NMOS-referenced bias, Cc 12 pF
================================================================

This is the first cut. Its beta multiplier is referenced to an NMOS pair (4/2 um units, 1:4) in moderate inversion, Cc is 12 pF (eight 27.2 x 27.2 um MIM units), M13 is 840/0.7 um and the input devices are 300/1 um. Nothing was changed for this record: the tree is commit 31a00f0 as it landed.

Run (schematic with estimated wire loads, on this machine, for this record)::

   doc/attempts/rerun.sh nmos_bias build/attempts/nmos_bias

which runs ``signoff sim signoff/rld_driver.toml open_loop --corner C --samples 0`` at the five corners and ``cm_loop`` at tt_1v80_27c on a copy of that commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover, 120 pF
     - Phase margin, 150 pF
     - Amplifier current
   * - tt_1v80_27c
     - 1.56 MHz
     - 59.0 deg
     - 112.6 uA
   * - ss_1v60_m20c
     - 0.98 MHz
     - 63.7 deg
     - 67.8 uA
   * - ss_1v60_85c
     - 1.28 MHz
     - 62.1 deg
     - 105.4 uA
   * - ff_1v95_m20c
     - 1.92 MHz
     - 55.7 deg
     - 124.5 uA
   * - ff_1v95_85c
     - 2.26 MHz
     - 53.6 deg
     - 174.8 uA

The whole driver draws 114.5 uA at tt (cm_loop). The slow corners miss 1.5 MHz by 35% and 15%, and ff_1v95_85c misses the 55 deg phase margin. The bias current at ss_1v60_m20c is 0.60 of tt, because the NMOS reference in moderate inversion does not make gm follow 1/R, and the tail units see a different source-drain voltage from the bias diode. These figures equal those of the first cut's own sign-off run.
