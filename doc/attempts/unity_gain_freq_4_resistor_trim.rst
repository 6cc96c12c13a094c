Unity-gain frequency, attempt 4: bias resistor trimmed to its 27 C value
=========================================================================

The beta multiplier's current goes as T/R, and res_high_po moves with temperature as well as with the process corner. This attempt removes the resistor's temperature part: at each corner the bias resistor xr1 is set to its 27 C value at that process corner, as a trim at test would. Its length goes from 126 um to 128.71 um at -20 C and to 121.93 um at 85 C, at both the high and the low resistor corner (an ngspice operating point of the resistor alone gives 139.1 kOhm at ss and 111.4 kOhm at ff, to within 0.05%). Cc is cut to 12.2 pF (six of the eight 32 x 32 um units), the value that the trim leaves room for at the fast corners. Everything else is the landed core (M13 160/0.7 um, inputs 300/1 um).

Run (schematic, on a copy of the tree before the power-down work, with the corner's length)::

   doc/attempts/resistor_trim.sh build/attempts/resistor_trim

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover, 120 pF
     - Phase margin, 150 pF
     - Amplifier current
   * - tt_1v80_27c
     - 1.44 MHz
     - 56.8 deg
     - 110.0 uA
   * - ss_1v60_m20c
     - 1.08 MHz
     - 61.8 deg
     - 78.2 uA
   * - ss_1v60_85c
     - 1.18 MHz
     - 60.1 deg
     - 102.3 uA
   * - ff_1v95_m20c
     - 1.84 MHz
     - 53.1 deg
     - 127.3 uA
   * - ff_1v95_85c
     - 1.87 MHz
     - 51.2 deg
     - 154.7 uA

The whole driver draws 112.0 uA at tt (cm_loop). Even tt misses 1.5 MHz, and both fast corners fall below 55 deg with 150 pF. The trim takes out only R's part of the spread. The absolute temperature in T/R still leaves the cold slow corner at 0.71 of the tt current, and the second stage, at gm/Id 10 to 15, follows its current, so its gm falls with it. Closing the row at every corner needs about 170 uA at tt by nodal analysis at the operating points, beyond the specification's 120 uA.
