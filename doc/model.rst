Real-number model
=================

The chip's top-level simulations use a real-number SystemVerilog model of the driver instead of its transistors. model/rld_amp.sv models the amplifier (rld_core biased by rld_bias, with its 120 pF in parallel with 1 MOhm), and model/rld_driver.sv wraps it in the common-mode network (the averaging resistors, Cf, Rz and Cs) and the VMID reference, with the ports of the rld_driver subcircuit as real-valued nets. Both read their parameters from one file of ``name value`` lines, which the model bench writes at each corner from simulations of the extracted cells. The model runs in Icarus Verilog 13 (``iverilog -g2012``).

Amplifier
---------

From the differential input (INP - INN plus the input offset) to the output, the amplifier is

   A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2))

with p1 the dominant pole, p2 the output pole and z1 the IFPC zero. Note that the poles diagnostic bench calls the output pole p1. A negative z1 is a right-half-plane zero, which is what a feedforward mirror taken from the wrong diode gives. The transfer is split by partial fractions into two first-order sections, each stepped every 1 ns by its exact discretisation, x[k+1] = exp(-h/tau) x[k] + (1 - exp(-h/tau)) u[k], and the output is A0 (r1 x1 + r2 x2) with r1 + r2 = 1.

The first stage's limited current is modelled as a clamp on the input that both sections see, relative to the dominant section's state, with separate limits up and down. The clamp is sized so that the output slope in open loop equals the slew limit exactly. At the swing limits the output is held and the dominant state is set back to match, so the model leaves a rail as soon as its input turns and never winds up.

The output is a voltage. The load that the parameters were fitted with (120 pF in parallel with 1 MOhm) is inside the fitted output pole, so a testbench must not load the output again.

Driver
------

The driver model averages ELA and ERA through R_eq into SUM. From SUM to RLD, Cf in series with Rz closes the integrator around the amplifier model (INP on VMID, INN on SUM), and Cs lies across both, as in rld_cmnet. The network has two states, the voltage vs across Cs and vf across Cf, and is driven by u, the electrodes' mean less RLD:

   Cs dvs/dt = (u - vs)/R_eq - (vs - vf)/Rz

   Cf dvf/dt = (vs - vf)/Rz

SUM sits at RLD + vs. RLD is held over each model step, so the pair is stepped by the exact solution for a held input, x[k+1] = exp(A h) x[k] + A^-1 (exp(A h) - I) B u[k], computed once from the two real eigenvalues of A. Below Rz Cf's zero (about 710 Hz at tt) the feedback admittance from RLD to SUM is s (Cf + Cs), which sets the 50 Hz rejection, and above about 5 kHz Cs carries RLD to SUM nearly whole, where Rz alone would leave Rz/(R_eq + Rz). VMID comes from the supply through the divider ratio and the filter's time constant. The passives step half a model step after the amplifier, so the two never race. For example, with the electrodes on a body node that follows RLD, RLD settles at VMID plus the amplifier's offset (tests/test_model.py).

PD and LOFF are logic ports. While PD is high the amplifier model is held with its output at RLD's present level, the divider's lower end is open so VMID charges towards VDD with the filter's time constant, and LOFF is low. A real-valued net can't float, so a released RLD is modelled as what the transistors show: the cable load of 120 pF in parallel with 1 MOhm discharges it towards VSS with a 120 us time constant (parameter LOAD_TAU_NS). At ff_1v95_85c the transistors' M13 leaks enough to hold a released RLD near 0.5 V, which the model does not show. When PD falls, the amplifier starts again from RLD's level, and the bias's own start-up of a few microseconds is not modelled. LOFF is the window on SUM about VMID: it rises when SUM is more than loff_trip_v from VMID on either side and falls when it comes back within loff_release_v. For example, with the lead open and the body carrying 0.5 V of mains the amplifier runs into its swing limits, SUM leaves the window and LOFF is high for most of the time, as in tests/test_model.py.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Name
     - Unit
     - Fitted from
   * - gain_db, p1_hz, p2_hz, z1_hz
     - dB, Hz
     - the open-loop response of the core (benches/model_open_loop.sp, loop broken by a series source at INN as in open_loop), fitted up to 1.5 times the crossover
   * - slew_rise_v_per_s, slew_fall_v_per_s
     - V/s
     - the 0.4 V follower steps (benches/model_step.sp, the levels and timing of follower_step), scaled until the model's own 20% to 80% slews match the transistors' within 0.1%
   * - swing_high_v, swing_low_v
     - V
     - the output of the core in open loop with its inputs 50 mV apart either way (benches/model_dc.sp)
   * - offset_v
     - V
     - the follower's output less its input at VDD/2 (benches/model_dc.sp)
   * - r_eq_ohm, cf_f, rz_ohm, cs_f
     - Ohm, F, Ohm, F
     - rld_cmnet with both electrodes 0.1 V above SUM for R_eq, and Cf, Rz and Cs from the admittance that an AC drive at RLD sees with SUM held, fitted as Cs across Cf and Rz in series within 1% from 100 Hz to 100 kHz (benches/model_passives.sp)
   * - vmid_ratio, vmid_tau_s
     - 1, s
     - rld_vref's VMID against an AC drive on the supply (benches/model_passives.sp)
   * - loff_trip_v, loff_release_v
     - V
     - the four trip points of rld_loff from the slow sweep of SUM about VMID (benches/loff_thresholds.sp), each the mean distance of the two sides from VMID

A missing file, a missing or unknown field, a field given twice or a number that does not parse stops the simulation with ``$fatal`` and a one-line reason. No parameter has a default. The path comes from ``+rld_params=FILE`` or from the PARAMS parameter of the instance.

The loop fit minimises the complex log ratio of model to loop gain, so gain and phase errors weigh alike, by Levenberg-Marquardt from four starting points that include a right-half-plane zero. It fails when two poles and a zero miss the loop gain by more than 1 dB or 10 deg in the band, when the zero lies beyond 100 times the crossover (its sign is then undecided), or when the loop gain has no crossover.

Model bench
-----------

The command bench ``model`` (measure/model_bench.py) runs the four decks above, benches/loff_thresholds.sp and benches/model_cm_loop.sp at the corner, with the extracted cells, fits the parameters, writes them to rld_model.params in the run's folder, runs the 100 mV and 0.4 V follower steps through the model (model/rld_follower_tb.sv) and measures both records with measure/step.py. Both records stay in the run's folder as step_spice.txt and step_model.txt, in the columns of follower_step. It prints the fitted parameters and the transistors' rejection first, then settle_spice_ns, settle_model_ns and settle_error_pct, and last the model's rejection and model_cm_rejection_error_db (section "Common-mode loop against the transistors"). When step.py refuses either record, the reason goes to stderr, the settling and model rejection figures are left out and both rows fail with no figure. A failed simulation or fit stops the bench with an error.

The figures below come from the model bench of the sign-off run that ``.ci/run`` made in a clean clone of commit 3352451. Every cell of that tree is drawn, and every deck of the run simulates the extracted cells (Magic, capacitance only). The transistor figures are from the extracted cells, and the model figures are from the model fitted at the same corner. Scratch runs quoted further down were made on earlier trees, with only the core extracted and the other cells as schematics, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Figure
     - tt_1v80_27c
     - ss_1v60_m20c
     - ss_1v60_85c
     - ff_1v95_m20c
     - ff_1v95_85c
   * - 1% settling, extracted cells, ns
     - 680.9
     - 831.4
     - 823.2
     - 521.2
     - 554.9
   * - 1% settling, model, ns
     - 616.8
     - 705.7
     - 730.8
     - 477.8
     - 497.4
   * - Settling error, % (at most 20)
     - 9.4
     - 15.1
     - 11.2
     - 8.3
     - 10.3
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
   * - Slew limit up and down, V/us
     - 1.00, 1.18
     - 0.66, 0.73
     - 0.81, 0.74
     - 1.37, 1.61
     - 1.58, 1.71
   * - Swing, V
     - 0.00 to 1.797
     - 0.00 to 1.598
     - 0.00 to 1.596
     - 0.00 to 1.947
     - 0.00 to 1.946
   * - Offset, mV
     - 0.46
     - 0.54
     - 0.64
     - 0.35
     - 0.39
   * - R_eq and Rz, MOhm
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
   * - VMID ratio, and time constant in us
     - 0.5000, 16.8
     - 0.5000, 20.4
     - 0.5000, 21.5
     - 0.5000, 12.9
     - 0.5000, 13.6
   * - Lead-off trip and release, mV
     - 56.0, 29.2
     - 49.0, 25.6
     - 64.8, 33.6
     - 49.5, 26.1
     - 65.1, 33.9

The fit misses the loop gain by at most 0.28 dB and 0.51 deg up to 1.5 times the crossover. In a scratch run at tt_1v80_27c on the circuits of commit 3352451 the bench took about 60 s of one thread on a busy machine. The transistors' follower steps took 25 s of that and the model's 40 ms of mains in Icarus about 18 s.

Common-mode loop against the transistors
----------------------------------------

The row model_cm_rejection holds the driver model's 50 Hz rejection within 1 dB of the transistors' at every corner. Both figures are made by the model bench at the corner, each against the same body on a passive right leg.

The transistor figure comes from benches/model_cm_loop.sp. It is the whole driver (ip/rld_driver.sp with the cells that signoff writes from the bench's cell list) with the body model of benches/body_model.sp, in .ac at 50 Hz, as cm_loop does. The bench stops if ip/rld_driver.sp uses a cell that the list does not name, and it refuses the figure unless the operating point holds the body within 50 mV of mid-rail with at least 10 uA of supply current, so an operating point in the bias's zero-current state gives no figure.

The model figure comes from model/rld_cm_loop_tb.sv, which runs model/rld_driver.sv with the fitted parameters and the same body written in SystemVerilog: 51 kOhm in parallel with 47 nF for each electrode, the 200 kOhm protection resistor, 5 V of 50 Hz mains through 200 pF, and the electrode buffers as 10 kOhm sources into the averaging strings. The right leg's path into the body is stepped exactly, as the network is. The cable load on RLD (120 pF in parallel with 1 MOhm) is not added, because the model's RLD is a voltage and the load is already inside the fitted output pole. The run lasts 40 ms, and measure/model_fit.py takes the 50 Hz component of both bodies over the last period. The rejection over the period that ends half a period earlier must agree within 0.01 dB, or the record is refused as unsettled. A record that ends early, has a line cut short or a field that is not a number is refused too (tests/test_model_fit.py).

This run steps the model every 20 ns instead of 1 ns, to keep it under about 20 s. Each section's step is exact at any step, and the step adds only the delay between the amplifier's and the passives' updates inside the amplifier's own loop. Halving it to 10 ns moved the rejection from 34.7956 to 34.7948 dB at tt_1v80_27c (scratch run of model/rld_cm_loop_tb.sv with the parameters that the tree of commit 29997bb, which added the row, fitted at tt_1v80_27c with only the core extracted). tests/test_model.py runs the same testbench with a test parameter file and compares its rejection with the loop solved by hand (the amplifier's own response, R_eq with the buffers' 10 kOhm, Cs across Cf and Rz), within 0.02 dB. Leaving Cs out of that solution moves it by 1.3 dB.

The figures below come from the same sign-off run of commit 3352451. The transistor figures are from the whole driver with every cell extracted, and the model figures are from the model fitted at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Figure
     - tt_1v80_27c
     - ss_1v60_m20c
     - ss_1v60_85c
     - ff_1v95_m20c
     - ff_1v95_85c
   * - 50 Hz rejection, transistors, dB
     - 34.70
     - 33.07
     - 32.61
     - 37.02
     - 36.56
   * - 50 Hz rejection, model, dB
     - 34.50
     - 32.86
     - 32.40
     - 36.82
     - 36.36
   * - Difference, dB (at most 1)
     - 0.204
     - 0.206
     - 0.206
     - 0.201
     - 0.201

The model reads 0.20 to 0.21 dB low at every corner. The bench fits Cf, Rz and Cs from the current that RLD drives, and part of that current leaves the network before it reaches SUM. On the schematic it is taken by the poly strings' capacitance to the substrate. The extracted rld_cmnet adds the strings' wiring capacitance (714 fF in all, rld_cmnet.wiring_fF in the cell's sign-off report). We checked this once at tt_1v80_27c. ``signoff sim signoff/rld_driver.toml model --corner tt_1v80_27c --samples 0 -j 2 --out build/sim/model_tt`` on the circuits of commit 3352451 printed the same figures as the sign-off run, and a scratch copy of the model_passives deck that it wrote, with the .ac reduced to 50 Hz, gave a transadmittance from RLD into SUM of 8.024 nS against 8.217 nS at RLD. That is 2.3% less, or 0.21 dB, against the row's 0.204 dB at that corner. The fitted elements give 8.216 nS at 50 Hz, so they follow the current at RLD.

The same .ac on the tree of commit 29997bb, with rld_cmnet as a schematic, gave 7.965 nS into SUM against 8.072 nS at RLD, 1.3% or 0.12 dB less, where the row read 0.10 to 0.13 dB. In that tree an ideal amplifier around rld_cmnet gave 34.93 dB against 34.81 dB around ideal elements of the fitted values. The gap has grown with the share of the current that the strings lose, which fits the wiring capacitance that the extraction adds. The .ac holds SUM and the electrode ends at AC ground, so it does not tell the substrate from the electrode ends, and how the loss splits between the wiring and the poly was not traced. A fit to the transadmittance into SUM would remove the offset, and was not made.

With the earlier driver model, which integrated on Cf alone, the same bench read 36.16 dB against 34.91 dB at tt_1v80_27c, a difference of 1.25 dB, so the row fails a model that leaves Cs out (scratch copy of the tree of commit 29997bb with that model/rld_driver.sv, ``signoff sim signoff/rld_driver.toml model --corner tt_1v80_27c --samples 0``, only the core extracted).

Where the model falls short
---------------------------

The model settles faster than the transistors at every corner, and the worse edge of the transistors is always the rising one. For small steps the two agree. A scratch run of the follower with 10 mV steps at ss_1v60_m20c settled in 684 ns (rise) and 689 ns (fall), against 710 ns from the model, and at tt in 627 and 629 ns against 617 ns. At 100 mV the transistors' rising edge slowed to 840 ns at ss_1v60_m20c and their falling edge sped up to 598 ns in the model bench's run on the tree of commit 94a78ad (831 and 589 ns in the sign-off run of commit 3352451), while the model stays symmetric, because 100 mV is below the slew clamp (about 0.11 V of input at that corner). The rising edge starts slower and then overshoots by 2.0% against 1.4% in the model. This fits a feedforward path that saturates when INP rises (M3N's current can fall only to zero) and grows when INP falls, so the IFPC zero weakens on rising steps. The 0.4 V falling step shows the same path. The transistors' output drops by 28% of the step in the first 50 ns, which no clamp on the dominant path reproduces.

In scratch Python runs of the model's equations, an exponential feedforward with a 25 mV scale brought ss_1v60_m20c from 15.4% to 9.6% on the core as it was then, but that scale was not fitted from any bench, so it was not put into the model. A clamp shaped as tanh instead of a hard limit moved the error by about 2% at most and was also left out.

The driver model has no anti-windup. rld_freeze opens Cf's path while SUM is about 100 mV or more from VMID, and the model keeps integrating on Cf there, so a top-level run of wake-up or power-on with dry electrodes (1 MOhm, 400 pF) should wind up as the transistors did before rld_freeze, which overshot mid-rail by 110 to 121 mV and took about 1.1 ms to settle at the slow corners (the design review, section "Review of the modes"). No such run of the model was made. Its small-signal loop, the 50 Hz rejection and LOFF are not affected, because SUM stays well inside the freeze thresholds there.

What the agreement row does not see
-----------------------------------

In the sign-off run the fitted zero lies 3.1 to 4.5 times above the fitted output pole and 5.8 to 6.5 times above the crossover, so the 100 mV step hardly depends on it. In a scratch copy of the model with the zero removed (wz_inverse set to 0 in rld_amp.sv), ``signoff sim signoff/rld_driver.toml model --corner tt_1v80_27c,ss_1v60_m20c --samples 0`` gave a settling error of 10.8% at tt_1v80_27c (9.4% with the zero) and 7.8% at ss_1v60_m20c (15.4%), so model_agreement would pass a model that has lost its zero. The zero is held by tests/test_model.py, which compares the model's open-loop response with the exact response of two poles and a zero of either sign, and its sign by model_zero.

Planted feedforward fault
-------------------------

tests/faults/m14_gate_on_m4n.patch puts M14's gates on the INN side's diode N4 instead of NFF, in the schematic and in the drawn core alike, and the fault's build draws the copy's core again. Two [[fault]] entries apply it: one must fail phase_margin on the transistors, the other model_zero through the model bench. The sign-off run of commit 3352451 applies it in its fault check (entry m14_gate_on_m4n_model, with the core drawn again and every cell extracted), and there the model bench fitted these zeros:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt_1v80_27c
     - ss_1v60_m20c
     - ss_1v60_85c
     - ff_1v95_m20c
     - ff_1v95_85c
   * - z1, MHz
     - -1.27
     - -1.03
     - -0.97
     - -1.74
     - -1.52
   * - p2, MHz
     - 1.00
     - 0.82
     - 0.80
     - 1.32
     - 1.17
   * - Fit error, deg
     - 6.7
     - 4.6
     - 6.4
     - 7.4
     - 9.3

The transistor step rings far past its level there (at ss_1v60_85c the output moved 169 mV for a 100 mV step), so step.py refuses its record, the bench prints the fitted parameters and no settling figure, and model_zero fails at every corner. Note that the fit error at ff_1v95_85c comes within 1 deg of the 10 deg at which the fit refuses, and a refused fit would stop the bench with an error rather than fail the row. The bench also printed the transistors' rejection (34.70 dB at tt_1v80_27c, as without the fault) but no model rejection, because the refused step leaves no fitted slews, so model_cm_rejection would have no figure there. The fault check runs model_zero alone. In a scratch copy of an earlier tree with the patch applied and only the core extracted, the open_loop bench gave between -7.3 and -5.2 deg of phase margin at tt_1v80_27c over 60 to 150 pF.
