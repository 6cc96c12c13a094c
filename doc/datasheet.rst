rld_driver datasheet
====================

rld_driver is the right-leg bias-electrode driver of a wearable ECG patch chip in SKY130. It averages the two electrode buffer outputs, integrates the difference between that common mode and a mid-rail reference, and drives the right-leg electrode through 120 pF of cable. This holds the wearer's body at mid-rail and rejects 50 Hz pickup. The amplifier is a two-stage design with inner feedforward path compensation (IFPC): its recycling folded cascode first stage feeds the tail of the common-source second stage through a current mirror, which places a left-half-plane zero near the output pole with no nulling resistor and no extra branch current. Every device is a 1.8 V device of the PDK.

.. code-block:: text

                R_avg                 Cf (MIM)
      ELA ────/\/\/──┐         ┌──────||──────┐
      ERA ────/\/\/──┴── SUM ──┴─ INN         │
                                   rld_core ──┴── RLD ──▶ 120 pF ‖ 1 MΩ, 200 kΩ, electrode, body
      rld_vref ── VMID ─────────── INP
      rld_bias ── VBP, VBN ──────▶ rld_core

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Contents
     - View
   * - rld_core
     - both amplifier stages (rld_rfc and rld_cs)
     - drawn, DRC and LVS clean, extracted
   * - rld_bias
     - constant-gm beta multiplier with its start-up branch
     - schematic
   * - rld_vref
     - res_high_po divider with an RC filter
     - schematic
   * - rld_cmnet
     - averaging resistors and the integrating MIM capacitor
     - schematic

Pins
----

The pins are listed in the order of the rld_driver subcircuit in ip/rld_driver.sp and of the symbol xschem/rld_driver.sym.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.6 to 1.95 V
   * - VSS
     - supply
     - ground, also the substrate
   * - ELA
     - input
     - left-arm electrode buffer output
   * - ERA
     - input
     - right-arm electrode buffer output
   * - RLD
     - output
     - right-leg drive, into the cable and the 200 kOhm patient protection resistor
   * - VMID
     - output
     - mid-rail reference (VDD/2), for gates only, with no DC load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.6 to 1.95 V
   * - Temperature
     - -20 to 85 C
   * - Load on RLD
     - 120 pF in parallel with 1 MOhm (stable from 60 to 150 pF)
   * - Source impedance of ELA and ERA
     - 10 kOhm (electrode buffer outputs)
   * - Right-leg path
     - 200 kOhm protection resistor, then 51 kOhm in parallel with 47 nF of electrode
   * - Sign-off corners
     - tt_1v80_27c, ss_1v60_m20c, ss_1v60_85c, ff_1v95_m20c, ff_1v95_85c, with resistors and capacitors moving with the transistors

The crossings of these ranges outside the five corners are in the crossings notes. Two of them (ff_1v60_85c and fs_1v80_27c) have no settling figure, because the follower's output stays more than 12 mV above the slew step's bottom (VDD/2 - 0.35 V) there and follower_step refuses the record.

Electrical characteristics
--------------------------

Every figure below comes from one whole run of ``signoff run signoff/rld_driver.toml`` on this tree, and the table is generated from that run's spec/values.csv by doc/datasheet_table.py (``make datasheet``). Min and Max are taken over the corners that a row is judged at, and Typ is tt_1v80_27c. The Source column says what was simulated:

- extracted: the bench places rld_core, and every such deck simulates the extracted core (Magic, capacitance only) with rld_bias, rld_vref and rld_cmnet as schematics. signoff's own table labels these rows "on the schematic" because the other cells stay schematic, but the core in each deck is the extracted one.
- schematic: bias_start runs rld_bias alone, on its schematic.
- model: the real-number model.

The offset and mismatch_yield rows are over 40 seeds at ss_1v60_m20c. The offset's Min and Max are the mean minus and plus 3 sigma, and mismatch_yield is the share of seeds that meet both phase margin (60 to 150 pF) and settling (40 of 40). A row that misses the specification's limit at any corner is marked missed, with its limit beside it. Stretch rows gate nothing.

.. include:: datasheet_table.rst

Real-number model
-----------------

model/rld_amp.sv and model/rld_driver.sv are the real-number SystemVerilog model of the amplifier and the driver for the chip's top-level simulations (Icarus Verilog, ``iverilog -g2012``). The amplifier model has the DC gain, the dominant pole p1, the output pole p2, the IFPC zero z1, separate rising and falling slew limits, the output swing and the input offset, and the driver model adds the averaging resistors, Cf and VMID. Its parameters are written at each corner by the model bench of the same sign-off run, which fits them to the extracted core, and doc/model.rst describes the model and the fit. The parameters fitted in that run are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_1v80_27c
     - ss_1v60_m20c
     - ss_1v60_85c
     - ff_1v95_m20c
     - ff_1v95_85c
   * - DC gain, dB
     - 102.1
     - 97.9
     - 101.7
     - 101.7
     - 96.1
   * - p1, Hz
     - 10.8
     - 12.4
     - 8.6
     - 15.5
     - 29.9
   * - p2, MHz
     - 1.96
     - 1.88
     - 1.79
     - 2.26
     - 2.02
   * - z1, MHz
     - 7.03
     - 5.79
     - 5.57
     - 10.05
     - 8.93
   * - Slew limit, rising and falling, V/us
     - 1.00, 1.17
     - 0.65, 0.72
     - 0.80, 0.73
     - 1.35, 1.59
     - 1.57, 1.70
   * - Swing, V
     - 0 to 1.797
     - 0 to 1.598
     - 0 to 1.596
     - 0 to 1.947
     - 0 to 1.946
   * - Offset, mV
     - 0.46
     - 0.54
     - 0.64
     - 0.35
     - 0.40
   * - Averaging resistance R_avg/2, MOhm, and Cf, pF
     - 2.24, 25.5
     - 2.42, 28.6
     - 2.55, 28.6
     - 1.93, 22.5
     - 2.04, 22.5
   * - 1% settling, extracted core and model, ns
     - 681, 617
     - 840, 710
     - 824, 732
     - 526, 483
     - 556, 499
   * - Settling error (model_agreement), %
     - 9.4
     - 15.4
     - 11.2
     - 8.3
     - 10.2

The fit misses the loop gain by at most 0.27 dB and 0.49 deg up to 1.5 times the crossover. Its p2 and z1 are those of the best match of two poles and one zero to the whole loop gain, which also takes in the higher poles, so they differ from the nodal output pole and zero of the poles diagnostic on the schematic (1.48 and 2.37 MHz at tt). The model settles 6 to 15% faster than the transistors, because the rising 100 mV edge of the transistors is slowed by the IFPC path's large-signal behaviour, which the linear model leaves out (doc/model.rst, section "Where the model falls short"). The slew limits are the model's own clamps, set so that its 20% to 80% slews match those of the transistors' 0.4 V steps. The offset is the nominal systematic offset, and the untrimmed offset over mismatch is in the table above.

The unity-gain frequency with 120 pF misses 1.5 MHz at tt_1v80_27c (1.19 MHz) and at both slow corners (0.89 MHz at ss_1v60_m20c). The design notes, section "Unity-gain frequency at the slow corners", have the three recorded attempts and the trade against the phase margin with 150 pF at the fast corners. The DC gain misses only its stretch limit of 110 dB.

Mismatch in the common-mode loop
--------------------------------

The body error (cm_regulation) and the supply current are judged without mismatch. We ran cm_loop over 40 seeds at two corners, on the extracted core, to see their spread:

.. code-block:: text

   signoff sim signoff/rld_driver.toml cm_loop --corner ss_1v60_m20c --samples 40 -j 2
   signoff sim signoff/rld_driver.toml cm_loop --corner tt_1v80_27c --samples 40 -j 2

.. list-table::
   :header-rows: 1

   * - Over 40 seeds
     - tt_1v80_27c
     - ss_1v60_m20c
   * - Body error, largest deviation from VDD/2, worst seed
     - 7.37 mV
     - 7.98 mV
   * - Body error, mean and sigma (signed)
     - 0.58 and 3.10 mV
     - 0.68 and 3.29 mV
   * - Seeds with a body error over 5 mV
     - 4 of 40
     - 5 of 40
   * - Supply current, mean and sigma
     - 112.2 and 8.4 uA
     - 81.3 and 7.4 uA
   * - Supply current, range
     - 92.5 to 134.5 uA
     - 64.5 to 101.0 uA
   * - Seeds over 120 uA
     - 5 of 40
     - none

The body error follows the amplifier's untrimmed offset, whose sigma at ss_1v60_m20c is 3.0 mV in the offset row, so the nominal 0.5 to 0.7 mV of cm_regulation does not hold for a single die. Note that 5 of 40 seeds at tt draw more than the specification's 120 uA, although the nominal supply_current row is met.

Common-mode loop in use
-----------------------

These figures come from ``make characterise`` (doc/characterisation.rst), on the extracted core with the other cells as schematics, at the five corners.

- The 50 Hz rejection is 32.8 to 37.2 dB and falls at 20 dB a decade above it, to 26.7 to 31.2 dB at 100 Hz. Near the loop's crossover (2.0 to 2.9 kHz with the body model) the driven leg rejects worse than a passive one, by up to 3.0 dB near 5 kHz at ff_1v95_m20c.
- With the body model's mains (5 V peak through 200 pF) RLD swings 74 mV peak about mid-rail, and its largest slope is under 4e-5 of the slew rate, so the loop neither clips nor slews. The transient's rejection agrees with the .ac figure within 0.01 dB.
- RLD clips at a mains level of 55.9 V peak at 1.6 V and 66.5 V peak at 1.95 V, which drives 3.5 and 4.2 uA peak through 200 pF into the body. That is 21 dB or more above the body model's level.
- The loop's phase margin is 53.6 to 63.8 deg with the body model's wet electrodes (47 nF across each) and 200 pF of body capacitance, and falls to 40.4 deg at ff_1v95_m20c with 400 pF. A dry electrode adds its resistance to the 200 kOhm protection resistor. With a resistive 1 MOhm electrode and 400 pF the margin falls to 17.4 deg at ff_1v95_m20c. The loop stays stable over the whole grid, but a chip that expects dry electrodes on a large body should take this into account.

Supply current by block
-----------------------

The current of each block at tt_1v80_27c comes from the diagnostic bench block_current, which places the driver's cells as rld_driver does, with rld_core split into its two stages and each block on its own supply ammeter, in the cm_loop setting (body model, 20 us supply ramp, average from 1.3 to 1.5 ms). It runs on the schematic, because the extracted core has no stage boundary:

.. code-block:: text

   signoff sim signoff/diagnostics/rld_core_diagnostics.toml block_current --corner tt_1v80_27c --schematic --samples 0 -j 2

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Current at tt_1v80_27c, uA
   * - First stage: tail, mirrors, load and cascode bias branches
     - rld_rfc (in rld_core)
     - 17.59
   * - Second stage: M13 and the IFPC tail M14
     - rld_cs (in rld_core)
     - 90.95
   * - Output into the cable's 1 MOhm at 0.90 V
     - rld_cs (in rld_core)
     - 0.90
   * - Bias
     - rld_bias
     - 1.50
   * - Mid-rail divider
     - rld_vref
     - 1.00
   * - Averaging resistors and Cf
     - rld_cmnet
     - none, no supply pin
   * - Whole driver
     -
     - 111.96

The blocks add up to the driver's supply current within 0.01 nA, and the schematic's total equals the 111.96 uA of the supply_current row on the extracted core. At the other corners the driver draws 81.0 uA (ss_1v60_m20c), 100.1 uA (ss_1v60_85c), 133.1 uA (ff_1v95_m20c) and 153.0 uA (ff_1v95_85c), from the idd_ua that cm_loop prints in the same sign-off run.

Area
----

rld_core is drawn: 195 x 159 um, 30980 um2 (rld_core.area_um2 of ``signoff run signoff/rld_core.toml``). The other three cells are not drawn yet, so their area is an estimate from their devices. Each device's drawn footprint is taken as follows:

- MOSFET: (nf (L + 0.5 um) + 0.5 um) x (W/nf + 0.5 um), which allows a contacted source or drain strip between fingers and a diffusion edge around them.
- res_high_po, 0.35 um wide: 1.1 times its length on a 1.0 um pitch, the 10% for heads and folds.
- cap_mim_m3_1: (w + 1.34 um) x (l + 1.34 um), the spacing that other met3 keeps from capm.

The same rule gives 13070 um2 for rld_core, whose drawn area is 2.4 times that, for wells, taps, dummies, guard spacing and wiring. rld_bias takes that factor of 2.4. rld_vref and rld_cmnet are regular arrays of equal resistor and MIM units with little wiring, and take a factor of 1.2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Footprints, um2
     - Allowance
     - Estimate, um2
   * - rld_bias
     - five 109/2 um pfet_01v8_lvt (nf 10), seven small MOSFETs, 126 um of res_high_po
     - 1697
     - 2.4
     - 4100
   * - rld_vref
     - four 900 um res_high_po units, four 30 x 30 um MIM units
     - 7889
     - 1.2
     - 9500
   * - rld_cmnet
     - ten 900 um res_high_po units, fourteen 30 x 30 um MIM units
     - 23651
     - 1.2
     - 28400
   * - Not drawn, estimated
     -
     -
     -
     - 42000
   * - rld_core, drawn
     -
     -
     -
     - 30980
   * - Whole driver
     -
     -
     -
     - about 73000

The MIM units sit on met3 and met4, so drawing them over the poly resistors would save up to the 13860 um2 of resistor footprint in rld_vref and rld_cmnet. The estimate does not assume it.

Curves
------

Each plot is drawn by doc/plots.py (``make datasheet``). The amplifier, start-up and model curves come from the records of the same ``signoff run signoff/rld_driver.toml``, read from the run's folder build/signoff/rld_driver/spec/, and the rejection and mains curves from the records of ``make characterise`` in build/characterise/.

.. figure:: plots/open_loop_120p.png

   Loop gain and phase of the amplifier with the loop broken at the output, with 120 pF, at tt_1v80_27c and the two extreme corners. The dots mark each crossover, whose frequency and phase margin the legend gives. Extracted core. Records: open_loop/tt_1v80_27c_cload_120p, open_loop/ss_1v60_m20c_cload_120p and open_loop/ff_1v95_85c_cload_120p (loop.txt).

.. figure:: plots/step_tt_1v80_27c.png

   The 100 mV follower step at tt_1v80_27c, rising and falling edges, with the output's distance from its final value and the 1% band below, from the follower_step bench (extracted core). On the same axes, the same step through the model fitted at this corner, and the transistor step that the model bench ran beside it. Records: follower_step/tt_1v80_27c (step.txt) and model/tt_1v80_27c (step_model.txt and step_spice.txt).

.. figure:: plots/step_ss_1v60_m20c.png

   The same step at ss_1v60_m20c, the corner with the slowest settling (840 ns, rising edge) and the largest model error (15.4%), with the model's step. Records: follower_step/ss_1v60_m20c (step.txt) and model/ss_1v60_m20c (step_model.txt and step_spice.txt).

.. figure:: plots/startup_slow.png

   Start-up of the whole driver with the body model from a 1 ms supply ramp. The dotted lines mark where the body stays within 1% of mid-rail. Extracted core with the other cells as schematics. Records: startup/tt_1v80_27c and startup/ss_1v60_m20c (startup_slow.txt). The startup row's figure is the worse of the 1 us and 1 ms ramps, which is the 1 us ramp at every corner.

.. figure:: plots/rld_core_layout.png

   The drawn core, from build/gds/rld_core.gds (``make gds``), with its main layers. The NMOS rows are at the bottom of the left part, the input cross-quad above them, the PMOS rows in the n-well at the top, and Cc, eight 32 um MIM units, on the right. Layout.

.. figure:: plots/rejection_frequency.png

   Common-mode rejection of the driven body against a passive right leg tied to VDD/2, from 1 Hz to 10 kHz at the five corners, with the mains as 5 V through 200 pF. Extracted core with the other cells as schematics. From ``make characterise``: ``signoff sim signoff/characterise/rld_characterise.toml cm_frequency``, records build/characterise/cm_frequency/spec/cm_frequency/CORNER/rejection.txt.

.. figure:: plots/mains_50hz.png

   The last three periods of a 100 ms run at tt_1v80_27c with the mains as a 5 V peak 50 Hz sine through 200 pF. The upper panel shows the passive body and RLD about VDD/2, and the lower the driven body's residue, 34.9 dB below the passive body. Extracted core with the other cells as schematics. From ``make characterise``: ``signoff sim signoff/characterise/rld_characterise.toml cm_mains``, record build/characterise/cm_mains/spec/cm_mains/tt_1v80_27c/mains_5v.txt.
