rld_driver datasheet
====================

rld_driver is the right-leg bias-electrode driver of a wearable ECG patch chip in SKY130. It averages the two electrode buffer outputs, integrates the difference between that common mode and a mid-rail reference, and drives the right-leg electrode through 120 pF of cable. This holds the wearer's body at mid-rail and rejects 50 Hz pickup. PD powers the whole driver down and releases the right-leg electrode, and LOFF flags a loop that has lost regulation, as it does when the right-leg lead comes off. The amplifier is a two-stage design with inner feedforward path compensation (IFPC): its recycling folded cascode first stage feeds the tail of the common-source second stage through a current mirror, which places a left-half-plane zero near the output pole with no nulling resistor and no extra branch current. Every device is a 1.8 V device of the PDK.

.. code-block:: text

                R_avg                 Cf (MIM)   Rz
      ELA ────/\/\/──┐         ┌──────||────/\/\/──┐
      ERA ────/\/\/──┴── SUM ──┼──────||───────────┤  Cs
                               ├─ INN              │
                               │   rld_core ───────┴── RLD ──▶ 120 pF ‖ 1 MΩ, 200 kΩ, electrode, body
      rld_vref ── VMID ────────┼─ INP
      rld_bias ── VBP, VBN ────┼──▶ rld_core, rld_loff
                               ├─ rld_freeze, opens Cf's path while SUM is far from VMID
                               └─ rld_loff ── LOFF        PD ──▶ every cell

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Contents
     - View
   * - rld_core
     - both amplifier stages (rld_rfc and rld_cs), with the power-down switches of the second stage
     - drawn, DRC and LVS clean, extracted
   * - rld_bias
     - constant-gm beta multiplier with its start-up branch and power-down switches
     - drawn, DRC and LVS clean, extracted
   * - rld_vref
     - res_high_po divider with an RC filter, opened in power-down
     - drawn, DRC and LVS clean, extracted
   * - rld_cmnet
     - averaging resistors, Cf with Rz on the RLD side, and Cs from SUM to RLD
     - drawn, DRC and LVS clean, extracted
   * - rld_freeze
     - anti-windup, two comparators that open Cf's path while SUM is far from VMID
     - drawn, DRC and LVS clean, extracted
   * - rld_loff
     - window comparator on SUM about VMID, with hysteresis
     - drawn, DRC and LVS clean, extracted
   * - rld_driver
     - the six cells and the straps between them
     - drawn, DRC and LVS clean, extracted, with a LEF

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
     - mid-rail reference (VDD/2), for gates only, with no DC load; at VDD in power-down
   * - PD
     - input
     - power-down, 1.8 V CMOS, high to power down. PD must be driven, never left floating, because every power-down switch and the cells' own inverters take their gates from it
   * - LOFF
     - output
     - lead-off flag, 1.8 V CMOS, high while SUM is outside the window about VMID, low in power-down. It is the raw comparator output, for the chip's digital to blank and filter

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
     - 200 kOhm protection resistor, then the electrode: 51 kOhm in parallel with 47 nF in the body model, and from wet (10 kOhm in parallel with 47 nF) to dry (1 MOhm, resistive) with 100 to 400 pF of body
   * - PD
     - driven to VSS or VDD, 5 ns edges
   * - Sign-off corners
     - tt_1v80_27c, ss_1v60_m20c, ss_1v60_85c, ff_1v95_m20c, ff_1v95_85c, with resistors and capacitors moving with the transistors

The crossings of these ranges outside the five corners are in the crossings notes. Two of them (ff_1v60_85c and fs_1v80_27c) have no settling figure, because the follower's output stays more than 11 mV above the slew step's bottom (VDD/2 - 0.35 V) there and follower_step refuses the record.

Electrical characteristics
--------------------------

Every figure below comes from one whole run of ``signoff run signoff/rld_driver.toml`` on commit 3352451, made by ``.ci/run`` in a clean clone, and the table is generated from that run's spec/values.csv by doc/datasheet_table.py (``make datasheet``). Min and Max are taken over the corners that a row is judged at, and Typ is tt_1v80_27c. Every cell is drawn, and every deck of this run simulates the extracted netlist (Magic, capacitance only) of each cell that its bench places. The Source column says:

- extracted: the transistors of the drawn cells, from rld_bias alone (bias_start), rld_loff with rld_bias and rld_vref (loff_thresholds), rld_core with rld_bias, up to the whole driver with the body model.
- model: the real-number model, fitted at each corner to the extracted cells.

The offset and mismatch_yield rows are over 40 seeds at ss_1v60_m20c. The offset's Min and Max are the mean minus and plus 3 sigma, and mismatch_yield is the share of seeds that meet both phase margin (60 to 150 pF) and settling (40 of 40). A row that misses the specification's limit at any corner is marked missed, with its limit beside it. Stretch rows gate nothing.

.. include:: datasheet_table.rst

Power-down
----------

With PD high the bias, the divider, the amplifier, the anti-windup and the lead-off flag draw no branch current. RLD is released and falls towards VSS through the cable's 1 MOhm, VMID rises to VDD through the divider's upper half, and LOFF is low. PD holds the driver off from the first few hundred millivolts of a supply ramp, so a chip's reset can hold it high while the supply comes up. When PD falls the bias starts through its start-up kick, as at power-on, and the loop brings the body back to mid-rail. The figures come from the same sign-off run as the table above, with every cell extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1v80_27c
     - ss_1v60_m20c
     - ss_1v60_85c
     - ff_1v95_m20c
     - ff_1v95_85c
   * - Supply current in power-down, with the body model (pd_current), nA
     - 100 at tt, 2000
     - 3.4
     - 1.1
     - 14.8
     - 1.6
     - 732
   * - Current into RLD in power-down, RLD at VSS (pd_rld), nA
     - 1000
     - 1.95
     - 0.064
     - 9.2
     - 0.59
     - 605
   * - Current into RLD in power-down, RLD at VDD (pd_rld), nA
     - 1000
     - -0.08
     - -0.07
     - -0.11
     - -0.10
     - -0.27
   * - RLD 2 ms into power-down, with the body model (pd_current), mV
     - 
     - 9.8
     - 7.4
     - 16.2
     - 8.8
     - 502
   * - Supply current above the displacement current, PD held through a 1 ms supply ramp (pd_ramp), nA
     - 2000
     - 194
     - 179
     - 237
     - 196
     - 822
   * - The bias's own current through the same ramp (pd_ramp), nA
     - 100
     - 1.78
     - 1.57
     - 2.05
     - 1.88
     - 27.5
   * - RLD's current into its load and the body through the same ramp (pd_ramp), nA
     - 1000
     - 589
     - 527
     - 611
     - 608
     - 585
   * - RLD's peak through the same ramp (pd_ramp), mV
     - 
     - 171
     - 158
     - 213
     - 163
     - 486
   * - Wake-up, PD falling to the body within 1% of mid-rail (pd_wake), us
     - 1000
     - 195
     - 215
     - 221
     - 170
     - 161
   * - The same with resistive 1 MOhm electrodes and 400 pF of body (pd_wake), us
     - 1000
     - 785
     - 816
     - 849
     - 746
     - 618
   * - Wake-up after 1 ms of power-down from operation (pd_toggle), us
     - 1000
     - 189
     - 211
     - 216
     - 163
     - 160

Through the PD-held ramp, RLD's current is mostly the cable's charging while the supply is still under about 0.6 V, where no switch can be driven yet, and at ff_1v95_85c it is M13's leakage once the supply is up. The ramp's current figures take out the displacement current by running the same ramp at 1 and 2 ms (2 I(2 ms) - I(1 ms) at each supply), while RLD's current is taken as it is on the 1 ms ramp, because the patient sees all of it.

At ff_1v95_85c M13 (pfet_01v8_lvt, W/L 228) leaks about 0.6 uA at a source-gate voltage of zero. That current flows into RLD and holds a released RLD near 0.5 V across the cable's 1 MOhm, and it is most of the supply current in power-down there. It stays inside the 1 uA budget for the RLD current, which is a tenth of the 10 uA of DC patient auxiliary current that IEC 60601-1 allows. Power-down does not need a running clock or a settled loop: PD can rise at any time, and the body is back within 1% of mid-rail within 221 us of PD falling at every corner with the body model, and within 849 us with dry 1 MOhm electrodes and 400 pF.

Electrode offset and dry electrodes
-----------------------------------

A DC half-cell offset between the right-leg electrode and the arms' electrodes moves RLD's average by the offset, because the loop holds the arms' mean, and so the body, at VMID. RLD also carries the mains current through the right-leg path, so its swing is that current times the protection resistor and the electrode. The two together must stay off the rails, or the loop clips, the body carries the mains and LOFF can pulse. With wet 10 kOhm electrodes and with dry 1 MOhm electrodes at 200 pF of body, 300 mV of offset fits at every corner (cm_offset, same sign-off run, every cell extracted):

.. list-table::
   :header-rows: 1

   * - Figure, worse of +300 and -300 mV
     - Limit
     - tt_1v80_27c
     - ss_1v60_m20c
     - ss_1v60_85c
     - ff_1v95_m20c
     - ff_1v95_85c
   * - 50 Hz rejection, wet 10 kOhm electrodes, 5 V through 400 pF, dB
     - 30
     - 34.7
     - 33.1
     - 32.6
     - 37.0
     - 36.6
   * - Peak LOFF at the same point, % of VDD
     - 10
     - 0.091
     - 0.0003
     - 0.106
     - 0.0009
     - 0.0000
   * - RLD's least distance to a rail at the same point, mV
     - 
     - 468
     - 368
     - 368
     - 543
     - 543
   * - 50 Hz rejection, dry 1 MOhm electrodes, 5 V through 200 pF, dB
     - 30
     - 34.7
     - 33.0
     - 32.6
     - 37.0
     - 36.5
   * - Peak LOFF at the same point, % of VDD
     - 10
     - 0.044
     - 0.092
     - 0.089
     - 0.045
     - 0.0000
   * - RLD's least distance to a rail at the same point, mV
     - 
     - 222
     - 123
     - 122
     - 297
     - 297

With dry 1 MOhm electrodes and 400 pF of body the 5 V of mains alone swing RLD by about 0.75 V peak at 50 Hz (755 mV in loff_dry of this run) and 0.9 V at 60 Hz (the characterisation's envelope run on the circuits of bf7e4d0) at every corner, so the supply leaves far less room. The largest offset held there, on each side, with the 50 or 60 Hz rejection at least 30 dB and LOFF low, is:

.. include:: characterisation_tables.rst
   :start-after: .. begin offset_envelope
   :end-before: .. end offset_envelope

Each cell gives the largest offset held on the positive and on the negative side, on a ladder of 25 mV steps up to 100 mV and 50 mV beyond, from ``signoff sim signoff/characterise/rld_characterise.toml cm_offset_envelope --at frequency=50,60 --at vdd=1.6,1.8`` (the characterisation, section "Electrode offset at the dry point"). That run is part of ``make characterise`` and not of the sign-off run. Unlike the rest of the characterisation, it comes from an earlier tree, the characterisation on the circuits of commit bf7e4d0, with the extracted core and the other cells as schematics. On this tree the run was stopped after 45 minutes with no combination finished. With every cell extracted each of the 20 combinations needs about 30 minutes, the time that signoff allows one deck, so the envelope was not run again (the characterisation gives the details). At both fast corners the 60 Hz, 1.8 V run gave no figure, because at +75 mV the body's residue had not settled by the end of the run.

In the same run, at 1.6 V and 60 Hz that point clips with no offset at all, and the driver then rejects only 25.6 to 26.5 dB with LOFF toggling. A patch that must work with dry electrodes and 400 pF of body near 60 Hz mains needs 1.8 V, and even then holds about 50 mV of offset.

Wake-up and power-on with dry electrodes start with the body far from mid-rail, RLD at a rail for a few hundred microseconds, and SUM far outside LOFF's window. rld_freeze then opens Cf's path, so that the integrator keeps its state instead of winding up, and closes it again as SUM returns within about 100 mV of VMID. With resistive 1 MOhm electrodes and 400 pF the body is within 1% of mid-rail 618 to 849 us after PD falls and 764 to 928 us after a 1 us or 1 ms supply ramp (wake_up_dry and startup_dry, same sign-off run, worst at ss_1v60_85c). Before rld_freeze the same wake-up took 1115 us at ss_1v60_m20c and 1158 us at ss_1v60_85c, with the body overshooting mid-rail by 110 to 121 mV (the design review, section "Review of the modes"). rld_freeze draws 0.29 uA at tt (block_current, on the schematic) and nothing in power-down, and its thresholds (98 to 118 mV from VMID over the corners, from a scratch sweep of SUM on the schematic) sit outside LOFF's, so an open lead still trips LOFF first.

Lead-off flag
-------------

LOFF watches SUM, the integrator's virtual ground, through a window about VMID. A working loop holds SUM within about a millivolt of VMID as long as RLD stays off its rails. With a dry 1 MOhm electrode, 400 pF of body and 5 V of mains, RLD swings 755 mV peak while SUM stays within 0.68 mV of VMID (loff_dry). RLD then comes within about 45 mV of a rail at 1.6 V, so an electrode offset there clips it, SUM leaves VMID and LOFF can pulse (section "Electrode offset and dry electrodes" above). A flag on RLD's own level would trip on such a working loop, so the window is on SUM. When the right-leg lead comes off, the amplifier can no longer hold SUM, the mains pickup on the floating body takes it out of the window, and LOFF rises 151 to 161 us later (loff_open, with the body model's 5 V of mains).

LOFF is the raw comparator output. With the lead open it toggles with the mains (high for 97% of each 20 ms period, loff_open), and it can pulse while the loop settles after power-on or after PD falls. With the body model it last fell 19 to 23 us after the 20 us supply ramp began, and with dry 1 MOhm electrodes and 400 pF 0.19 to 0.22 ms after. These two figures come from scratch reruns, recorded at commit 7ce69b2 before rld_freeze was added, of the loff_steady and loff_dry decks of the sign-off run of that time (extracted core, other cells as schematics), each with a meas of LOFF's last fall through 0.8 V added. They were not repeated on the drawn driver. With the body model at ss_1v60_85c the meas found no such fall, and that run was not examined further. The chip's digital is expected to blank LOFF for about 1 ms after power-on and wake-up and to filter it over a few mains periods. With no mains pickup and no leakage an open lead does not move SUM at all, because the loop has already nulled its error and the lead carries no DC current, so detection then waits for the body's own drift (tens of ms at 10 pA into 200 pF). The flag is therefore specified with the mains on only.

The trip points, from the slow sweep of SUM about VMID through 2.25 MOhm (loff_thresholds, same sign-off run, with the extracted flag, bias and divider), are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper, rising, mV
     - Upper, falling, mV
     - Lower, falling, mV
     - Lower, rising, mV
     - Hysteresis, mV
     - Supply current, tripped, uA
   * - tt_1v80_27c
     - 56.0
     - 29.0
     - -56.0
     - -29.4
     - 26.5
     - 0.87
   * - ss_1v60_m20c
     - 49.1
     - 25.4
     - -49.0
     - -25.8
     - 23.2
     - 0.71
   * - ss_1v60_85c
     - 64.8
     - 33.3
     - -64.9
     - -33.8
     - 31.0
     - 0.78
   * - ff_1v95_m20c
     - 49.5
     - 25.8
     - -49.6
     - -26.5
     - 23.1
     - 1.03
   * - ff_1v95_85c
     - 65.1
     - 33.5
     - -65.0
     - -34.3
     - 30.7
     - 1.09

The thresholds are PTAT, like the bias, because each comparator's pair is four units against one in weak inversion. The 1 uA budget of the comparator is stated at tt, where it draws 0.87 uA tripped (loff_current, on the extracted flag) and 0.57 uA with SUM inside the window (block_current, on the schematic). Over 40 seeds at ss_1v60_m20c the trip points spread as follows (``signoff sim signoff/rld_driver.toml loff_thresholds --corner ss_1v60_m20c --samples 40``, then measure/seeds.py on each figure, as ``make loff_seeds`` does; schematic flag and bias, run before the bias's power-down switch and not run again):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean, mV
     - Sigma, mV
     - Range, mV
   * - Upper, rising
     - 48.6
     - 2.0
     - 43.5 to 52.5
   * - Upper, falling
     - 25.3
     - 1.8
     - 21.1 to 29.0
   * - Lower, falling
     - -49.1
     - 1.9
     - -53.2 to -45.2
   * - Lower, rising
     - -25.7
     - 1.7
     - -28.7 to -21.7
   * - Hysteresis, smaller side
     - 22.9
     - 0.6
     - 21.6 to 23.8
   * - Window, smaller rising trip point
     - 47.8
     - 1.6
     - 43.5 to 50.7

The smallest window over the 40 seeds, 43.5 mV, sits well outside the amplifier's untrimmed offset (7.3 mV at the mean plus or minus 3 sigma, offset row) plus the 0.68 mV of mains residue at SUM with a dry electrode.

Real-number model
-----------------

model/rld_amp.sv and model/rld_driver.sv are the real-number SystemVerilog model of the amplifier and the driver for the chip's top-level simulations (Icarus Verilog, ``iverilog -g2012``). The amplifier model has the DC gain, the dominant pole p1, the output pole p2, the IFPC zero z1, separate rising and falling slew limits, the output swing and the input offset, and the driver model adds the averaging resistors, Cf with Rz and Cs across both as two states, VMID, power-down and the lead-off window. It has no anti-windup (doc/model.rst). Its parameters are written at each corner by the model bench of the same sign-off run, which fits them to the extracted cells, and doc/model.rst describes the model and the fit. The parameters fitted in that run are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_1v80_27c
     - ss_1v60_m20c
     - ss_1v60_85c
     - ff_1v95_m20c
     - ff_1v95_85c
   * - DC gain, dB
     - 102.3
     - 97.9
     - 101.8
     - 101.8
     - 95.9
   * - p1, Hz
     - 10.6
     - 12.5
     - 8.5
     - 15.4
     - 30.6
   * - p2, MHz
     - 1.96
     - 1.89
     - 1.80
     - 2.28
     - 2.03
   * - z1, MHz
     - 7.05
     - 5.86
     - 5.59
     - 10.18
     - 8.99
   * - Slew limit, rising and falling, V/us
     - 1.00, 1.18
     - 0.66, 0.73
     - 0.81, 0.74
     - 1.37, 1.61
     - 1.58, 1.71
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
     - 0.39
   * - Averaging resistance R_avg/2 and Rz, MOhm
     - 2.28, 9.98
     - 2.46, 10.75
     - 2.60, 11.34
     - 1.97, 8.63
     - 2.08, 9.10
   * - Cf and Cs, pF
     - 22.4, 3.83
     - 25.1, 4.30
     - 25.1, 4.30
     - 19.8, 3.39
     - 19.8, 3.39
   * - Lead-off trip and release, mV
     - 56.0, 29.2
     - 49.0, 25.6
     - 64.8, 33.6
     - 49.5, 26.1
     - 65.1, 33.9
   * - 1% settling, extracted cells and model, ns
     - 681, 617
     - 831, 706
     - 823, 731
     - 521, 478
     - 555, 497
   * - Settling error (model_agreement), %
     - 9.4
     - 15.1
     - 11.2
     - 8.3
     - 10.3
   * - 50 Hz rejection, extracted driver and model, dB
     - 34.70, 34.50
     - 33.07, 32.86
     - 32.61, 32.40
     - 37.02, 36.82
     - 36.56, 36.36
   * - Rejection difference (model_cm_rejection), dB
     - 0.20
     - 0.21
     - 0.21
     - 0.20
     - 0.20

The fit misses the loop gain by at most 0.28 dB and 0.51 deg up to 1.5 times the crossover. Its p2 and z1 are those of the best match of two poles and one zero to the whole loop gain, which also takes in the higher poles, so they differ from the nodal output pole and zero of the poles diagnostic on the schematic (1.48 and 2.37 MHz at tt). The model settles 8 to 15% faster than the transistors, because the rising 100 mV edge of the transistors is slowed by the IFPC path's large-signal behaviour, which the linear model leaves out (doc/model.rst, section "Where the model falls short"). With the body model the driver model's 50 Hz rejection is 0.20 to 0.21 dB under the transistors' (model_cm_rejection, within 1 dB). doc/model.rst traces the gap to the fitted Cf, Rz and Cs, which are fitted to the current that RLD drives and so also take in what the strings' capacitance draws, the poly's own and, with the extracted rld_cmnet, its wiring. At 50 Hz and tt the current into SUM is 2.3% under the current at RLD, which is the 0.21 dB. The slew limits are the model's own clamps, set so that its 20% to 80% slews match those of the transistors' 0.4 V steps. The offset is the nominal systematic offset, and the untrimmed offset over mismatch is in the table above.

The unity-gain frequency with 120 pF misses 1.5 MHz at tt_1v80_27c (1.19 MHz) and at both slow corners (0.90 MHz at ss_1v60_m20c). The locked limits record it as out of reach for this output stage within 120 uA, with four attempts (the design notes, section "Unity-gain frequency at the slow corners", and doc/attempts/). The DC gain misses only its stretch limit of 110 dB.

Mismatch in the common-mode loop
--------------------------------

The body error (cm_regulation) and the supply current are judged without mismatch. We ran cm_loop over 40 seeds at two corners to see their spread:

.. code-block:: text

   signoff sim signoff/rld_driver.toml cm_loop --corner tt_1v80_27c --samples 40
   signoff sim signoff/characterise/rld_characterise.toml cm_loop --corner ss_1v60_m20c --samples 40 -j 2

The second is part of ``make characterise`` (the characterisation, section "Mismatch at ss_1v60_m20c") and comes from this tree's run on the drawn driver, with every cell extracted. The tt column comes from commit 11fcbed, on the extracted core with the other cells as schematics, before the anti-windup, the bias's power-down switch and OUT1's LVT pull-up, and was not run again. At ss_1v60_m20c the same 40 seeds gave 2.45 mV of sigma and 2 of 40 over 5 mV before those devices, and 3.37 mV and 7 of 40 with them while only the core was extracted. With every cell extracted a seed no longer hands the core's devices the same draws, and the design notes read such moves as the spread of a 40-seed estimate. The sigma of 3.08 mV is close to the 2.87 mV of the untrimmed offset over 200 seeds on this tree (the design notes, section "The drawn driver").

.. list-table::
   :header-rows: 1

   * - Over 40 seeds
     - tt_1v80_27c
     - ss_1v60_m20c
   * - Body error, largest deviation from VDD/2, worst seed
     - 6.85 mV
     - 6.77 mV
   * - Body error, mean and sigma (signed)
     - 0.46 and 2.27 mV
     - 1.26 and 3.08 mV
   * - Seeds with a body error over 5 mV
     - 2 of 40
     - 6 of 40
   * - Supply current, mean and sigma
     - 113.6 and 5.1 uA
     - not read
   * - Supply current, range
     - 103.3 to 124.3 uA
     - not read
   * - Seeds over 120 uA
     - 5 of 40
     - not read

The body error follows the amplifier's untrimmed offset, so the nominal 0.5 to 1.2 mV of cm_regulation does not hold for a single die. Note that 5 of 40 seeds at tt draw more than the specification's 120 uA, although the nominal supply_current row is met. The spread was 8.1 uA of sigma before the bias's mirror and VBP diode were made of four units each (the design notes, section "Supply current with mismatch").

Common-mode loop in use
-----------------------

These figures come from ``make characterise`` (doc/characterisation.rst) on the drawn driver with the layouts of 3352451, every cell extracted, at the five corners.

- The 50 Hz rejection is 32.6 to 37.0 dB and falls at 20 dB a decade above it, to 26.7 to 31.0 dB at 100 Hz. Near the loop's crossover the driven leg rejects worse than a passive one, by 2.4 to 3.4 dB at 10 kHz.
- With the body model's mains (5 V peak through 200 pF) RLD swings 74 mV peak about mid-rail, and its largest slope is under 4e-5 of the slew rate, so the loop neither clips nor slews. The transient's rejection agrees with the .ac figure within 0.01 dB.
- RLD clips at a mains level of 55.8 to 55.9 V peak at 1.6 V and 66.5 V peak at 1.95 V, which drives 3.5 and 4.2 uA peak through 200 pF into the body. That is 21 dB or more above the body model's level.
- The loop's phase margin is 55.4 to 64.6 deg over electrodes from wet 10 kOhm to resistive 1 MOhm and 100 to 400 pF of body, at every corner. With a resistive 1 MOhm electrode and 400 pF it is 58.0 deg at ff_1v95_m20c, where it was 17.4 deg before Rz and Cs were added. After a 20 mV step on the body the loop overshoots once, by 22 to 28%, and settles without ringing, within 0.73 ms with the dry electrode.
- The amplifier's own loop inside the driver keeps 68 to 93 deg with 60 to 150 pF of cable (inner_loop, broken at the core's output, sign-off run of 3352451, every cell extracted).

Supply current by block
-----------------------

The current of each block at tt_1v80_27c comes from the diagnostic bench block_current, which places the driver's cells as rld_driver does, with rld_core split into its two stages and each block on its own supply ammeter, in the cm_loop setting (body model, 20 us supply ramp, average from 1.3 to 1.5 ms). It runs every cell as a schematic, because it reads device currents and the extracted core has no stage boundary. The figures below are from one run on the schematics of commit 3352451:

.. code-block:: text

   signoff sim signoff/diagnostics/rld_core_diagnostics.toml block_current --schematic --corner tt_1v80_27c --samples 0 -j 2 --out build/sim/block_current

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Current at tt_1v80_27c, schematic, uA
   * - First stage: tail, mirrors, load and cascode bias branches
     - rld_rfc (in rld_core)
     - 17.77
   * - Second stage: M13 and the IFPC tail M14
     - rld_cs (in rld_core)
     - 91.75
   * - Output into the cable's 1 MOhm at 0.90 V
     - rld_cs (in rld_core)
     - 0.90
   * - Bias
     - rld_bias
     - 1.46
   * - Mid-rail divider
     - rld_vref
     - 1.00
   * - Lead-off flag, SUM inside the window
     - rld_loff
     - 0.57
   * - Anti-windup comparators, SUM inside their window
     - rld_freeze
     - 0.29
   * - Averaging resistors, Cf, Rz and Cs
     - rld_cmnet
     - none, no supply pin
   * - Whole driver
     -
     - 113.76

The blocks add up to the driver's supply current within 0.1 nA. The schematic's total of 113.76 uA is 0.89 uA (0.8%) above the 112.87 uA of the supply_current row, where every cell is extracted, so this table gives each block's share but not the drawn driver's exact current. At the other corners the drawn driver draws 82.7 uA (ss_1v60_m20c), 101.1 uA (ss_1v60_85c), 135.6 uA (ff_1v95_m20c) and 154.7 uA (ff_1v95_85c), from the idd_ua that cm_loop prints in the sign-off run, with every cell extracted.

Area
----

Every cell is drawn, and the driver places them in two rows about one routing channel (doc/layout.rst, "Layout of the driver"). The areas are the CELL.area_um2 figures of the lvs check of each cell's own configuration and of signoff/rld_driver_drawn.toml, from the ``.ci/run`` sign-off run named under the electrical characteristics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size, um
     - Area, um2
   * - rld_core
     - 197.3 x 164.4
     - 32427
   * - rld_cmnet
     - 225.5 x 126.0
     - 28416
   * - rld_bias
     - 93.8 x 111.0
     - 10404
   * - rld_vref
     - 67.0 x 125.8
     - 8426
   * - rld_freeze
     - 68.3 x 44.4
     - 3029
   * - rld_loff
     - 51.6 x 51.4
     - 2649
   * - rld_driver, drawn whole
     - 380.4 x 312.0
     - 118660

The driver takes 0.119 mm2, inside the 0.12 mm2 aimed for. The cells fill 72% of it, and the channel and the unequal rows the rest. The MIM units of rld_vref and rld_cmnet are not drawn over their resistors: in rld_cmnet that keeps the averaging strings free of coupling to the plates, and in rld_vref it would shorten the cell but not the driver, whose width the lower row sets.

Curves
------

Each plot is drawn by doc/plots.py (``make datasheet``). The amplifier, start-up and model curves come from the records of the same ``signoff run signoff/rld_driver.toml`` (commit 3352451, every cell extracted), read from the run's folder build/signoff/rld_driver/spec/, and the rejection and mains curves from the records of the characterisation runs in build/characterise/ (the characterisation, section "Running it").

.. figure:: plots/open_loop_120p.png

   Loop gain and phase of the amplifier with the loop broken at the output, with 120 pF, at tt_1v80_27c and the two extreme corners. The dots mark each crossover, whose frequency and phase margin the legend gives. Extracted core and bias, run of 3352451. Records: open_loop/tt_1v80_27c_cload_120p, open_loop/ss_1v60_m20c_cload_120p and open_loop/ff_1v95_85c_cload_120p (loop.txt).

.. figure:: plots/step_tt_1v80_27c.png

   The 100 mV follower step at tt_1v80_27c, rising and falling edges, with the output's distance from its final value and the 1% band below, from the follower_step bench (extracted core and bias, run of 3352451). On the same axes, the same step through the model fitted at this corner, and the transistor step that the model bench ran beside it. Records: follower_step/tt_1v80_27c (step.txt) and model/tt_1v80_27c (step_model.txt and step_spice.txt).

.. figure:: plots/step_ss_1v60_m20c.png

   The same step at ss_1v60_m20c, the corner with the slowest settling (831 ns, rising edge) and the largest model error (15.1%), with the model's step, from the run of 3352451. Records: follower_step/ss_1v60_m20c (step.txt) and model/ss_1v60_m20c (step_model.txt and step_spice.txt).

.. figure:: plots/startup_slow.png

   Start-up of the whole driver with the body model from a 1 ms supply ramp. The dotted lines mark where the body stays within 1% of mid-rail. Every cell extracted, run of 3352451. Records: startup/tt_1v80_27c and startup/ss_1v60_m20c (startup_slow.txt). The startup row's figure is the worse of the 1 us and 1 ms ramps, which is the 1 us ramp at every corner. At tt_1v80_27c the body runs ahead of VDD/2 during the ramp, by up to about 0.19 V near 640 us, and drops back before the ramp ends.

.. figure:: plots/rld_core_layout.png

   The drawn core of 3352451, from build/gds/rld_core.gds (``make gds``), with its main layers. The NMOS rows are at the bottom of the left part, the input cross-quad above them, the PMOS rows in the n-well at the top, and Cc, eight 32 um MIM units, on the right. Layout.

.. figure:: plots/rld_driver_layout.png

   The drawn driver, from build/gds/rld_driver.gds (``make gds``), with its main layers. The core is at the upper left, rld_vref and rld_freeze to its right, and rld_cmnet, rld_bias and rld_loff below the routing channel. Layout.

.. figure:: plots/rejection_frequency.png

   Common-mode rejection of the driven body against a passive right leg tied to VDD/2, from 1 Hz to 10 kHz at the five corners, with the mains as 5 V through 200 pF. Every cell extracted, on the drawn driver with the layouts of 3352451. From ``make characterise``: ``signoff sim signoff/characterise/rld_characterise.toml cm_frequency``, records build/characterise/cm_frequency/spec/cm_frequency/CORNER/rejection.txt.

.. figure:: plots/mains_50hz.png

   The last three periods of a 100 ms run at tt_1v80_27c with the mains as a 5 V peak 50 Hz sine through 200 pF. The upper panel shows the passive body and RLD about VDD/2, and the lower the driven body's residue, 34.7 dB below the passive body. Every cell extracted, on the drawn driver with the layouts of 3352451. From ``make characterise``: ``signoff sim signoff/characterise/rld_characterise.toml cm_mains``, record build/characterise/cm_mains/spec/cm_mains/tt_1v80_27c/mains_5v.txt.
