Characterisation
================

The right-leg driver closes a common-mode loop through the wearer's body. The electrode buffers sense the body, rld_cmnet averages them into the integrator around rld_core, and RLD drives the body back to mid-rail through the cable, the 200 kOhm protection resistor and the right-leg electrode. The sign-off rows judge this loop at 50 Hz and at DC. The runs here cover the rest of its behaviour, which takes too long for CI: rejection against frequency, the 50 Hz transient, the mains level at which RLD clips, the loop's stability over electrode and body values, the body's recovery from a step at the grid's dry end and at its least margin, and the spread of the body error and of the IFPC mirror ratio over mismatch seeds.

Every run is a ``signoff sim`` of signoff/characterise/rld_characterise.toml, which includes signoff/rld_driver.toml and adds the benches cm_frequency, cm_mains, cm_loop_gain and body_step, except the mirror ratio, which runs in the diagnostics configuration. Unless a section says otherwise, a run simulates the extracted core (Magic, capacitance only) with rld_bias, rld_vref, rld_cmnet and rld_loff as schematics, at the five sign-off corners. The body, electrodes and buffers are those of benches/body_model.sp. benches/body_params.sp adds a copy of the body whose electrode resistance and capacitance, body capacitance and mains source are parameters, with the values of body_model.sp as defaults, and whose mains source can also be a sine for the transient.

Running it
----------

``make characterise`` draws the core, runs the commands below with ``-j 2``, carries on past a failed command, and then writes doc/characterisation_tables.rst with doc/characterisation_tables.py. Every table in this document comes from that generated file. A cell whose run left no figure reads "failed", and such runs are listed under "Failures" below. The target exits non-zero when a command or a figure failed. It is not part of CI or ``make signoff``, and it has no row of its own, so it judges nothing. Its records stay in build/characterise/.

The figures in this document come from the commands of ``make characterise``, run on the circuits of commit bf7e4d0 side by side rather than one after the other, with the offset envelope at ``-j 6``, while other runs shared the machine. Each was recorded as the Makefile records it, except the envelope's exit status, which was not captured. signoff sim exits 1 when a bench's post fails (checked on a bench whose post fails), and two of the envelope's posts failed, so its status reads exit 1. The commands, with their exit status and minutes:

.. include:: characterisation_tables.rst
   :start-after: .. begin commands
   :end-before: .. end commands

Rejection against frequency
---------------------------

cm_frequency is the .ac comparison of cm_loop swept in frequency. The driven body is compared with a passive right leg tied to VDD/2, both with the mains as 5 V through 200 pF, from 1 Hz to 10 kHz at ten points a decade, and once more at exactly 50 Hz. The bench writes no record unless the operating point holds the body within 20 mV of mid-rail, because an operating point can land in the bias's zero-current state. measure/rejection.py gives the rejection at each decade, the frequency at which it first falls below 30 dB, and the least value on the grid. Extracted core, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin rejection
   :end-before: .. end rejection

Below the crossover the integrator gives 20 dB a decade, from 66.8 to 71.2 dB at 1 Hz down to 32.8 to 37.2 dB at 50 Hz. The 50 Hz figure is that of cm_loop, since the circuit is the same. The rejection stays at 30 dB or more up to 69 Hz at ss_1v60_85c and 116 Hz at ff_1v95_m20c, so the second mains harmonic at 100 Hz gets 26.9 to 31.3 dB. Near the loop's crossover the driven leg does worse than a passive one, and at 10 kHz, the end of the sweep, the rejection is -2.2 to -3.4 dB. That is the loop's peaking at the phase margin given further down. The least value is read on the grid of ten points a decade.

The 50 Hz transient
-------------------

cm_mains runs the driver with the mains as a 50 Hz sine of 5 V peak through 200 pF (the body model's level), after the same 20 us supply ramp as cm_loop, for 100 ms. measure/mains.py takes the last three periods, which start 40 ms in, well past the electrode's slowest mode of 2.4 ms, and projects the driven and the passive body onto 50 Hz. It refuses a record whose residue changes by more than 2% from one period to the next. RLD's extremes, its margin to the nearer rail and its largest slope come from the same three periods. The slew rate beside it is the slower edge of follower_step, simulated by the same ``make characterise``. Extracted core, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin mains
   :end-before: .. end mains

The rejection read from the transient agrees with the .ac figure within 0.01 dB at every corner, so the loop is linear at this level. RLD swings 74 mV peak about mid-rail and keeps at least 726 mV from either rail at 1.6 V. Its largest slope is 2.3e-5 V/us, under 4e-5 of the slowest slew rate (0.65 V/us at ss_1v60_m20c). The loop neither clips nor slews at the specified interference.

Clipping level
--------------

The same bench steps the mains peak through a fixed ladder of 5, 10, 20, 30, 40, 45, 50, 55, 60, 65, 70 and 80 V. We count RLD as clipped once the 50 Hz rejection from the transient has fallen 1 dB below its value at 5 V peak. The passive body scales exactly with the mains, so this is the driven body's residue growing 1 dB above its linear scaling from 5 V. measure/mains.py interpolates the level linearly between the two rungs around it, and fails when no rung reaches the criterion. Each cell gives the rejection in dB and, in parentheses, RLD's margin to the nearer rail in mV. The last two rows give the clipping level and the mains current that it drives through 200 pF (2 pi times 50 Hz times 200 pF times the peak). Extracted core, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin ladder
   :end-before: .. end ladder

RLD swings to within a few millivolts of a rail before the rejection moves. At ss_1v60_m20c the rejection is still within 0.1 dB of its 5 V value at 55 V peak, with RLD 3 mV from a rail, and has lost 5.7 dB at 60 V. The output stage therefore runs almost rail to rail at 50 Hz into this load, and the clipping level follows the supply, from 55.8 V peak at 1.6 V to 66.4 V at 1.95 V. That is 21 dB or more above the body model's 5 V. At every corner the loss goes from under 0.1 dB at one rung to 2.9 dB or more at the next, so the level is known to within one rung (5 V).

Stability of the common-mode loop
---------------------------------

cm_loop_gain breaks the loop at RLD with a 0 V series source between the driver's output and the body's cable, as benches/open_loop.sp breaks the amplifier's loop. Cf stays around rld_core, so the integrator is closed and its low output impedance drives the break. The loop gain is minus the driver's output over the cable's node, from 1 mHz to 1 MHz at 20 points a decade, with the mains at zero. The grid puts the right-leg electrode's resistance (10 kOhm, 51 kOhm, 200 kOhm and 1 MOhm) against the body capacitance (100, 200 and 400 pF), once with the body model's 47 nF across each electrode and once with resistive electrodes (1 pF across). The arm electrodes take the same values but carry no current into the buffers, so only the right-leg electrode acts. Each point writes no record unless its operating point holds the body within 20 mV of mid-rail. measure/cm_loop_gain.py reads each point with the crossing finder of measure/loop_gain.py. Extracted core, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin margin_47n
   :end-before: .. end margin_47n

.. include:: characterisation_tables.rst
   :start-after: .. begin margin_1p
   :end-before: .. end margin_1p

.. include:: characterisation_tables.rst
   :start-after: .. begin margin_least
   :end-before: .. end margin_least

With Rz in series with Cf and Cs across both, the margin stays between 55.8 and 64.8 deg over the whole grid at every corner. Before that network, a resistive 1 MOhm electrode with 400 pF of body left 17.4 deg at ff_1v95_m20c, because the electrode adds to the 200 kOhm protection resistor and pulls the body pole under the crossover. Rz Cf's zero (about 730 Hz) now sits near that pole. With 47 nF across it the electrode is about 1.4 kOhm at the crossover, so its resistance makes no difference. The least margin now falls at resistive 10 to 51 kOhm electrodes with 100 to 200 pF, where the loop crosses over highest, about 1 deg under the two points that the rows cm_margin_dry and cm_margin_wet judge in sign-off.

Body step at the grid's ends
----------------------------

body_step puts a 20 mV charge step on the body through its capacitance with the loop running and the mains at zero, and measure/body_step.py reads the body's overshoot past its starting level, the swing back after it, and the settling within 5% of the jump. It runs at the grid's dry end (resistive 1 MOhm electrodes, 400 pF) and at its least margin (resistive 10 kOhm, 200 pF). Extracted core, every corner.

.. include:: characterisation_tables.rst
   :start-after: .. begin body_step
   :end-before: .. end body_step

.. include:: characterisation_tables.rst
   :start-after: .. begin body_step_least
   :end-before: .. end body_step_least

The body overshoots once, by 22 to 28% of the jump, and swings back by no more than 3.9%, so the loop settles without ringing at both ends of the grid. With the dry electrode it takes 590 to 722 us to come within 5%, because the zero leaves a slow tail of about Rz Cf. In scratch runs of the same bench on the network before Rz and Cs were added, the dry point overshot by 58 to 64%, swung back by 32 to 40%, and had not settled in 2.5 ms at tt and ss_1v60_85c.

Electrode offset at the dry point
---------------------------------

cm_offset_envelope runs benches/cm_offset_envelope.sp, the whole driver with resistive 1 MOhm electrodes, 400 pF of body and 5 V of mains, with a ladder of right-leg electrode offsets from 0 to +300 mV and to -300 mV, in 25 mV steps up to 100 mV and 50 mV steps beyond. measure/cm_offset_envelope.py judges each rung as the cm_offset rows do (50 Hz or 60 Hz rejection of at least 30 dB against the passive leg, LOFF's peak under 10% of VDD) and prints the largest offset held on each side, counting outward from zero until the first rung that fails. The ladder must reach a failing rung on each side, or the run fails. If the point already fails with no offset, it prints zero_held = 0 and no offset is held. ``make characterise`` runs it at the five corners with VDD at 1.6 and 1.8 V and the mains at 50 and 60 Hz, which takes about 20 minutes for each of the 20 runs when six run at once.

The mains swing at this point is about 0.75 V peak at 50 Hz and 0.9 V at 60 Hz, whatever the corner, because it is the mains current through the right-leg path. Each cell below gives the largest offset held on the positive and on the negative side, or, where no offset is held, the rejection and LOFF's peak with none. VDD is set by ``--at`` at every corner, so the fast corners run at 1.6 V and the slow ones at 1.8 V as well. Extracted core.

.. include:: characterisation_tables.rst
   :start-after: .. begin offset_envelope
   :end-before: .. end offset_envelope

At 1.6 V and 60 Hz the point clips with no offset at every corner, with 25.6 to 26.5 dB of rejection and LOFF high. At 1.8 V, 50 mV is held at 60 Hz at three corners. At both fast corners the 60 Hz, 1.8 V run gave no figure: at +75 mV the driven body's residue still moved by 0.41 and 0.45 mV between the last two periods, so measure/cm_offset.py refused the record as unsettled (listed under "Failures" below). That rung sits just past where RLD starts to clip, and the record was not examined further.

Mismatch at ss_1v60_m20c
------------------------

Two runs use the 40 fixed seeds of signoff at ss_1v60_m20c. mirror_ratio runs in the diagnostics configuration on the schematic, because it reads M3N and M14 by name and the extracted netlist renumbers them. It prints I(M14)/I(M3N), with M14's current taken by KCL at OUT. cm_loop runs through the characterisation configuration on the extracted core and prints the body's largest deviation from VDD/2 over the last 200 us of its 1.5 ms run. For each seed the body error in the table is the middle of that deviation (the mean of its highest and lowest value), while the largest magnitude and the count within 5 mV come from the deviation itself. measure/seeds.py reads the 40 sample logs and fails when one is missing, extra or unreadable. Sigma is the sample sigma.

.. include:: characterisation_tables.rst
   :start-after: .. begin seeds
   :end-before: .. end seeds

The IFPC mirror ratio has a sigma of 5.9% about its mean of 33.23 (N is 33 by design). The body error has a sigma of 3.37 mV, which is the amplifier's untrimmed offset carried to the body by the integrator. 33 of the 40 seeds stay within the 5 mV of cm_regulation, and the worst reaches 6.79 mV. The run before the anti-windup, the bias's power-down switch and OUT1's LVT pull-up gave 2.45 mV of sigma and 38 of 40 seeds within 5 mV. The offset row's 3 sigma bound over the same seeds moved with those devices from 9.7 to 10.8 mV as well, and the design notes (section "Offset and the IFPC mirror") take that for the seeds' draws falling differently. cm_regulation judges the circuit without mismatch, which gives 0.96 mV at this corner in the sign-off run, so the figure over seeds belongs to the datasheet and gates nothing. This is the body error with mismatch that the design review raised, and trimming the offset is its remedy.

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
