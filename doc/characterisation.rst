Characterisation
================

The right-leg driver closes a common-mode loop through the wearer's body. The electrode buffers sense the body, rld_cmnet averages them into the integrator around rld_core, and RLD drives the body back to mid-rail through the cable, the 200 kOhm protection resistor and the right-leg electrode. The sign-off rows judge this loop at 50 Hz and at DC. The runs here cover the rest of its behaviour, which takes too long for CI: rejection against frequency, the 50 Hz transient, the mains level at which RLD clips, the loop's stability over electrode and body values, the body's recovery from a step at the grid's dry end and at its least margin, and the spread of the body error and of the IFPC mirror ratio over mismatch seeds.

Every run is a ``signoff sim`` of signoff/characterise/rld_characterise.toml, which includes signoff/rld_driver.toml and adds the benches cm_frequency, cm_mains, cm_loop_gain and body_step, except the mirror ratio, which runs in the diagnostics configuration. Unless a section says otherwise, a run simulates the six drawn cells (rld_core, rld_bias, rld_vref, rld_cmnet, rld_freeze and rld_loff) as extracted by Magic (capacitance only), at the five sign-off corners. The body, electrodes and buffers are those of benches/body_model.sp. benches/body_params.sp adds a copy of the body whose electrode resistance and capacitance, body capacitance and mains source are parameters, with the values of body_model.sp as defaults, and whose mains source can also be a sine for the transient.

Running it
----------

``make characterise`` draws every cell, runs the commands below with ``-j 2``, carries on past a failed command, and then writes doc/characterisation_tables.rst with doc/characterisation_tables.py. Every table in this document comes from that generated file. A cell whose run left no figure reads "failed", and such runs are listed under "Failures" below. The target exits non-zero when a command or a figure failed. It is not part of CI or ``make signoff``, and it has no row of its own, so it judges nothing. Its records stay in build/characterise/.

The figures in this document come from the commands of ``make characterise``, run by hand rather than through the target, on the drawn driver whose layouts are those of commit 3352451 (drawn by the scripts of 8bc7570), with every cell extracted. Two processes ran side by side. One ran the eight commands other than the offset envelope one after the other, in 44 minutes, and recorded each as the Makefile does. The other ran the offset envelope, which was stopped after 45 minutes and left no figure (section "Electrode offset at the dry point" gives the reason). The envelope's records and its line below are therefore those of the earlier characterisation on the circuits of commit bf7e4d0, where only the core was extracted and the other cells were schematics, run at ``-j 6`` while other runs shared the machine. That run's exit status was not captured. signoff sim exits 1 when a bench's post fails (checked on a bench whose post fails), and two of the envelope's posts failed, so its status reads exit 1. The total adds up the recorded times of both runs, so it is not the time of one ``make characterise``. The commands, with their exit status and minutes:

.. include:: characterisation_tables.rst
   :start-after: .. begin commands
   :end-before: .. end commands

Rejection against frequency
---------------------------

cm_frequency is the .ac comparison of cm_loop swept in frequency. The driven body is compared with a passive right leg tied to VDD/2, both with the mains as 5 V through 200 pF, from 1 Hz to 10 kHz at ten points a decade, and once more at exactly 50 Hz. The bench writes no record unless the operating point holds the body within 20 mV of mid-rail, because an operating point can land in the bias's zero-current state. measure/rejection.py gives the rejection at each decade, the frequency at which it first falls below 30 dB, and the least value on the grid. Every cell extracted, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin rejection
   :end-before: .. end rejection

Below the crossover the integrator gives 20 dB a decade, from 66.6 to 71.0 dB at 1 Hz down to 32.6 to 37.0 dB at 50 Hz. The 50 Hz figure is that of cm_loop, since the circuit is the same, and it agrees with cm_rejection_corners of the sign-off run of 3352451 within 0.01 dB. The rejection stays at 30 dB or more up to 68 Hz at ss_1v60_85c and 113 Hz at ff_1v95_m20c, so the second mains harmonic at 100 Hz gets 26.7 to 31.0 dB. Near the loop's crossover the driven leg does worse than a passive one, and at 10 kHz, the end of the sweep, the rejection is -2.4 to -3.4 dB. That is the loop's peaking at the phase margin given further down. The least value is read on the grid of ten points a decade. Against the earlier characterisation (extracted core, the other cells as schematics) the rejection fell by 0.2 dB below 100 Hz at every corner, and the 30 dB frequency by 1 to 3 Hz. That matches the integrator's longer time constant, 58.4 us on the extracted rld_cmnet against 57.0 us on the schematic at tt, because a drawn res_high_po unit is 1.9% higher than the schematic's single device (the design notes, section "The drawn passives").

The 50 Hz transient
-------------------

cm_mains runs the driver with the mains as a 50 Hz sine of 5 V peak through 200 pF (the body model's level), after the same 20 us supply ramp as cm_loop, for 100 ms. measure/mains.py takes the last three periods, which start 40 ms in, well past the electrode's slowest mode of 2.4 ms, and projects the driven and the passive body onto 50 Hz. It refuses a record whose residue changes by more than 2% from one period to the next. RLD's extremes, its margin to the nearer rail and its largest slope come from the same three periods. The slew rate beside it is the slower edge of follower_step, simulated by the same ``make characterise``. Every cell extracted, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin mains
   :end-before: .. end mains

The rejection read from the transient agrees with the .ac figure within 0.01 dB at every corner, so the loop is linear at this level. RLD swings 74 mV peak about mid-rail and keeps at least 726 mV from either rail at 1.6 V. Its largest slope is 2.3e-5 V/us, under 4e-5 of the slowest slew rate (0.64 V/us at ss_1v60_m20c). The loop neither clips nor slews at the specified interference.

Clipping level
--------------

The same bench steps the mains peak through a fixed ladder of 5, 10, 20, 30, 40, 45, 50, 55, 60, 65, 70 and 80 V. We count RLD as clipped once the 50 Hz rejection from the transient has fallen 1 dB below its value at 5 V peak. The passive body scales exactly with the mains, so this is the driven body's residue growing 1 dB above its linear scaling from 5 V. measure/mains.py interpolates the level linearly between the two rungs around it, and fails when no rung reaches the criterion. Each cell gives the rejection in dB and, in parentheses, RLD's margin to the nearer rail in mV. The last two rows give the clipping level and the mains current that it drives through 200 pF (2 pi times 50 Hz times 200 pF times the peak). Every cell extracted, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin ladder
   :end-before: .. end ladder

RLD swings to within a few millivolts of a rail before the rejection moves. At ss_1v60_m20c the rejection is still within 0.1 dB of its 5 V value at 55 V peak, with RLD 3 mV from a rail, and has lost 5.5 dB at 60 V. The output stage therefore runs almost rail to rail at 50 Hz into this load, and the clipping level follows the supply, from 55.8 to 55.9 V peak at 1.6 V to 66.5 V at 1.95 V. That is 21 dB or more above the body model's 5 V. At every corner the loss goes from under 0.1 dB at one rung to 2.9 dB or more at the next, so the level is known to within one rung (5 V).

Stability of the common-mode loop
---------------------------------

cm_loop_gain breaks the loop at RLD with a 0 V series source between the driver's output and the body's cable, as benches/open_loop.sp breaks the amplifier's loop. Cf stays around rld_core, so the integrator is closed and its low output impedance drives the break. The loop gain is minus the driver's output over the cable's node, from 1 mHz to 1 MHz at 20 points a decade, with the mains at zero. The grid puts the right-leg electrode's resistance (10 kOhm, 51 kOhm, 200 kOhm and 1 MOhm) against the body capacitance (100, 200 and 400 pF), once with the body model's 47 nF across each electrode and once with resistive electrodes (1 pF across). The arm electrodes take the same values but carry no current into the buffers, so only the right-leg electrode acts. Each point writes no record unless its operating point holds the body within 20 mV of mid-rail. measure/cm_loop_gain.py reads each point with the crossing finder of measure/loop_gain.py. Every cell extracted, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin margin_47n
   :end-before: .. end margin_47n

.. include:: characterisation_tables.rst
   :start-after: .. begin margin_1p
   :end-before: .. end margin_1p

.. include:: characterisation_tables.rst
   :start-after: .. begin margin_least
   :end-before: .. end margin_least

With Rz in series with Cf and Cs across both, the margin stays between 55.4 and 64.6 deg over the whole grid at every corner. Before that network, a resistive 1 MOhm electrode with 400 pF of body left 17.4 deg at ff_1v95_m20c, because the electrode adds to the 200 kOhm protection resistor and pulls the body pole under the crossover. Rz Cf's zero (about 730 Hz) now sits near that pole. With 47 nF across it the electrode is about 1.4 kOhm at the crossover, so its resistance makes no difference. The least margin now falls at resistive 10 to 51 kOhm electrodes with 100 to 200 pF, where the loop crosses over at 6 to 11 kHz. At the fast corners it is 0.7 to 0.8 deg under the lower of the two points that the rows cm_margin_dry and cm_margin_wet judge in sign-off, and at tt and the slow corners 2.4 to 4.3 deg under it, because the wet point keeps 57.9 to 59.8 deg there. Every point of the grid stays more than 10 deg above the rows' limit of 45 deg. Against the earlier characterisation the crossovers fell by up to 1.2% and the margins by 0.1 to 0.6 deg, except at the dry end (resistive 1 MOhm with 200 or 400 pF), where the margin moved by -0.3 to +0.5 deg.

Body step at the grid's ends
----------------------------

body_step puts a 20 mV charge step on the body through its capacitance with the loop running and the mains at zero, and measure/body_step.py reads the body's overshoot past its starting level, the swing back after it, and the settling within 5% of the jump. It runs at the grid's dry end (resistive 1 MOhm electrodes, 400 pF) and at its least margin (resistive 10 kOhm, 200 pF). Every cell extracted, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin body_step
   :end-before: .. end body_step

.. include:: characterisation_tables.rst
   :start-after: .. begin body_step_least
   :end-before: .. end body_step_least

The body overshoots once, by 22 to 28% of the jump, and swings back by no more than 4.1%, so the loop settles without ringing at both ends of the grid. With the dry electrode it takes 596 to 726 us to come within 5%, because the zero leaves a slow tail of about Rz Cf. In scratch runs of the same bench on the network before Rz and Cs were added, the dry point overshot by 58 to 64%, swung back by 32 to 40%, and had not settled in 2.5 ms at tt and ss_1v60_85c.

Electrode offset at the dry point
---------------------------------

cm_offset_envelope runs benches/cm_offset_envelope.sp, the whole driver with resistive 1 MOhm electrodes, 400 pF of body and 5 V of mains, with a ladder of right-leg electrode offsets from 0 to +300 mV and to -300 mV, in 25 mV steps up to 100 mV and 50 mV steps beyond. measure/cm_offset_envelope.py judges each rung as the cm_offset rows do (50 Hz or 60 Hz rejection of at least 30 dB against the passive leg, LOFF's peak under 10% of VDD) and prints the largest offset held on each side, counting outward from zero until the first rung that fails. The ladder must reach a failing rung on each side, or the run fails. If the point already fails with no offset, it prints zero_held = 0 and no offset is held. ``make characterise`` runs it at the five corners with VDD at 1.6 and 1.8 V and the mains at 50 and 60 Hz.

The envelope is the one run here whose figures come from an earlier tree. They come from the earlier characterisation on the circuits of commit bf7e4d0, with the extracted core and the other cells as schematics, where the 20 combinations took 72 minutes at ``-j 6``, about 20 minutes each. On this tree, with every cell extracted, it was started at ``-j 5`` and stopped after 45 minutes, and no combination had been through all 17 offsets. One offset took about 2 minutes, so one combination needs about 30 minutes, which is the time that signoff allows a single deck. The first five combinations were stopped at that limit with 14 offsets each. The bench now allows 60 minutes a deck (minutes in signoff/characterise/rld_characterise.toml), and a rerun would take about two hours at ``-j 5``, so the envelope was not rerun here. The partial records are kept in build/characterise_envelope_partial/ and are not used here.

The mains swing at this point is about 0.75 V peak at 50 Hz and 0.9 V at 60 Hz, whatever the corner, because it is the mains current through the right-leg path. Each cell below gives the largest offset held on the positive and on the negative side, or, where no offset is held, the rejection and LOFF's peak with none. VDD is set by ``--at`` at every corner, so the fast corners run at 1.6 V and the slow ones at 1.8 V as well. Extracted core with the other cells as schematics, circuits of bf7e4d0.

.. include:: characterisation_tables.rst
   :start-after: .. begin offset_envelope
   :end-before: .. end offset_envelope

In that run, at 1.6 V and 60 Hz the point clips with no offset at every corner, with 25.6 to 26.5 dB of rejection and LOFF high. At 1.8 V, 50 mV is held at 60 Hz at three corners. At both fast corners the 60 Hz, 1.8 V run gave no figure: at +75 mV the driven body's residue still moved by 0.41 and 0.45 mV between the last two periods, so measure/cm_offset.py refused the record as unsettled (listed under "Failures" below). That rung sits just past where RLD starts to clip, and the record was not examined further.

Mismatch at ss_1v60_m20c
------------------------

Two runs use the 40 fixed seeds of signoff at ss_1v60_m20c. mirror_ratio runs in the diagnostics configuration on the schematic, because it reads M3N and M14 by name and the extracted netlist renumbers them. It prints I(M14)/I(M3N), with M14's current taken by KCL at OUT. cm_loop runs through the characterisation configuration with every cell extracted and prints the body's largest deviation from VDD/2 over the last 200 us of its 1.5 ms run. For each seed the body error in the table is the middle of that deviation (the mean of its highest and lowest value), while the largest magnitude and the count within 5 mV come from the deviation itself. measure/seeds.py reads the 40 sample logs and fails when one is missing, extra or unreadable. Sigma is the sample sigma. The table's Netlist column says what each run simulated.

.. include:: characterisation_tables.rst
   :start-after: .. begin seeds
   :end-before: .. end seeds

The IFPC mirror ratio has a sigma of 5.9% about its mean of 33.23 (N is 33 by design). The run is on the schematics and gave the same figures as in the earlier characterisation. The body error has a sigma of 3.08 mV, close to the 2.87 mV sigma of the amplifier's untrimmed offset over 200 seeds on this tree (the design notes, section "The drawn driver"), so it is that offset carried to the body by the integrator. 34 of the 40 seeds stay within the 5 mV of cm_regulation, and the worst reaches 6.77 mV. The earlier characterisation, with only the core extracted, gave 3.37 mV of sigma and 33 of 40 seeds within 5 mV, and the run before the anti-windup, the bias's power-down switch and OUT1's LVT pull-up gave 2.45 mV and 38 of 40. With every cell extracted the netlist holds many more devices, so a seed no longer hands the core's devices the same draws. The offset row over the same 40 seeds moved from -8.3 and +10.8 mV to -7.3 and +7.1 mV for that reason, and the design notes read that as the spread of a 40-seed estimate. The body error's move from 3.37 to 3.08 mV lies within the same spread of about 11%. cm_regulation judges the circuit without mismatch, which gives 0.97 mV at this corner in the sign-off run of 3352451, so the figure over seeds belongs to the datasheet and gates nothing. This is the body error with mismatch that the design review raised, and trimming the offset is its remedy.

Records for plots
-----------------

The records stay in build/characterise/ after a run, one folder for each corner (CORNER below).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Record
     - File
     - Columns
   * - Rejection against frequency
     - cm_frequency/spec/cm_frequency/CORNER/rejection.txt
     - frequency in Hz, real and imaginary parts of v(body), real and imaginary parts of v(body_passive). The rejection is 20 log10 of abs(passive) over abs(body).
   * - 50 Hz transient at 5 V peak
     - cm_mains/spec/cm_mains/CORNER/mains_5v.txt
     - time in s, v(vdd), v(body), v(rld), v(body_passive), on a 10 us grid from 0 to 100 ms. The other rungs are in mains_10v.txt to mains_80v.txt.
   * - Loop gain of the common-mode loop
     - cm_loop_gain/spec/cm_loop_gain/CORNER/loop_CELEC_RELEC_CBODY.txt
     - frequency in Hz, real and imaginary parts of the loop gain

Each file starts with a line of ngspice vector names (wrdata), in which a complex vector's name appears twice.

Not run
-------

Noise was not run. The kit's res_high_po model is noiseless in ngspice (its model cards set isnoisy=0), so a noise figure of the driver would have to add 4kTR for each resistor by hand. The amplifier's swing limit was not measured apart from the loop. RLD's margin to the rails stands in for it, and the clipping ladder shows that RLD reaches within a few millivolts of a rail before the rejection moves.

Failures
--------

.. include:: characterisation_tables.rst
   :start-after: .. begin failures
   :end-before: .. end failures
