Design review
=============

The plan of the right-leg driver was reviewed before any circuit was built, by reading and hand calculation with small Python models of the small-signal equations; no circuit was simulated for it. Each finding below is a failing case worked through the first plan. The table keeps the fix that the plan took and the test or run that covers it. Three more tables below keep the findings of the review of the first cut, of the review of the drawn core together with the plan for the modes, and of the review of the modes once they were built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The rule M = CL/Cc + 1 of "A High Current Efficiency Two-Stage Amplifier With Inner Feedforward Path Compensation Technique" (Section II.C) does not cancel the output pole in this circuit. At tt with 120 pF and the first point (K = 3, M = 13, Cc = 10 pF) the zero lands at 9.9 MHz, the loop crosses at 1.0 MHz with 33 deg, and a 100 mV step settles in 2.1 us.
     - serious
     - The zero is placed from the nodal result z1 = Gm1 gm13/((gmf - Gm1) Cc), with Gm1 = (1+K) gm1 and gmf = N gm1/2. New point: K = 2, Cc = 12 pF, Ib = 2.75 uA, N = 33, I14 = 90 uA, M13 near weak inversion, so the zero sits near twice the output pole.
     - open_loop at 60, 90, 120 and 150 pF (row phase_margin); the poles diagnostic bench prints z1 and p1 on the schematic; tests/test_loop_gain.py checks the loop-gain script against a two-stage nodal response with K = 2.
   * - No input headroom at ss_1v60_m20c. With the pair at gm/Id of 12 the upper input limit is 0.75 to 0.84 V, below the 0.85 V top of the follower step.
     - serious
     - Input devices in weak inversion (gm/Id about 23, W/L of 300 or more, W L of at least 60 um2), well on the common source, tail at about 0.1 V.
     - input_range at every corner, project row input_headroom (at least 50 mV above the step's top). The input_pair diagnostic bench prints the input devices' gm/Id, source-gate voltage and the tail's drop with the input at the step's top, on the schematic.
   * - A start-up judged against the run's own final value passes a dead bias, because a flat RLD is its own final value.
     - serious
     - start_us runs from the ramp end until the body stays within 1% of VDD/2 to the end of a run that lasts 1.1 ms past the ramp. A run that never gets there reads past the 1 ms limit.
     - startup at every corner; tests/test_startup.py with a flat trace and a trace that settles 50 mV from mid-rail, both of which must fail. These models start the bias by leakage on a ramp, so the planted start-up fault is caught by bias_start instead (finding 10 below).
   * - A 1 V slew step leaves the input range at 1.6 V. A 100 mV step that stops 20 mV short still reads as settled. A loop gain under 0 dB at the first point reads about 180 deg.
     - serious
     - Slew from 0.4 V steps between VDD/2 - 0.35 V and VDD/2 + 0.05 V, 20% to 80%. The settling script fails when the output's move differs from the input's by more than 1% of the step. The loop-gain script fails when the gain is under 0 dB at the first point or over it at the last.
     - tests/test_step.py (flat output, a step that stops short, a clipped slew edge) and tests/test_loop_gain.py (a loop gain that never crosses 0 dB), each of which must fail.
   * - M3N and M14 from 2 x 0.15 um units give about 15% sigma in the IFPC mirror ratio, so three or more of 40 seeds miss 1 us settling in about one run in three. m= copies share one mismatch draw and hide the spread.
     - serious
     - M3N and M14 are repeated instances of one unit of at least 1 um2 (1.4/1 um now), and no matched device uses m=.
     - the mirror_ratio diagnostic bench prints I(M14)/I(M3N) for each of 40 seeds (make diagnostics); rows offset and mismatch_yield at ss_1v60_m20c over 40 seeds.
   * - Phase margin budgeted at the wrong load. Where the zero cancels p1 at 120 pF the crossover rises to about 4.5 MHz at 60 pF, and internal poles at 3 x GBW give 44 deg there.
     - moderate
     - Every internal pole, NFF included, at 20 MHz or more.
     - phase_margin at 60 pF at both fast corners, with open_loop printing the crossover beside the margin.
   * - Supply current at typical against unity-gain frequency at the slow corners. The constant-gm bias lowers every current by about 15% where R is high, so the nodal model gives 1.58 MHz at ss_1v60_85c for 114 uA at tt.
     - serious
     - The first cut holds both margins and reports them; bias overhead within 5 uA and VMID within 1 uA. The fallback is a bias trim against the resistor corner, which needs another review.
     - unity_gain_freq at ss_1v60_85c and supply_current at tt_1v80_27c.

Review of the first cut
-----------------------

The first cut was then read as a designer would, with its benches run at each corner, a dead start-up kick tried in a copy, and its measurement scripts run on cases they had not seen. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Unity-gain frequency of 0.98 MHz at ss_1v60_m20c and 1.28 MHz at ss_1v60_85c. The NMOS reference of the bias sat in moderate inversion, so the current fell to 0.72 of tt there, and the tail units lost another 12% to their low source-drain voltage.
     - serious
     - The bias is now a beta multiplier with a PMOS reference pair at the input devices' current density, long-channel mirrors and tail units, and the core current at ss_1v60_m20c is 0.72 of tt instead of 0.60. The row is still missed, because both R and Cc are high at the slow corners and the phase margin at the fast corners caps the crossover. The three recorded attempts are in the design notes.
     - unity_gain_freq at every corner, pending with its best figure.
   * - At ff_1v95_85c both load cascodes ran in triode and the DC gain was 72.4 dB. xmbp had 113 mV across it at ss_1v60_m20c.
     - serious
     - M13 is narrower (its source-gate voltage leaves the cascodes room), the cascodes are 2 um long, M7 and M8 run at W/L 12, VCP comes from one diode with no device in triode, and M5 and M6 are wider so that VCN leaves xmbp room.
     - dc_gain at every corner (met, 96.1 dB at worst on the extracted core); the project row saturation_margin, which reads every MOSFET of the core at three input levels (met, 51.4 mV at worst).
   * - The start-up bench passed a dead kick, because these models start the bias by leakage during a supply ramp.
     - serious
     - A bias_start bench starts rld_bias from its zero-current state with the supply already up, against the current of a separate operating point. The kick now pulls the PMOS gates down, because a follower into VBN stalled below the NMOS threshold at ss_1v60_m20c.
     - Project row bias_start (at most 20 us, every corner, 3.5 us at worst) and the planted fault startup_never_fires, which reads 200 us at three corners.
   * - input_range read 553 mV of headroom where the tail current had already fallen to nanoamps.
     - serious
     - The upper limit is where the core current or the unity-gain frequency falls 10% from its value at VDD/2, both from ports.
     - input_range at every corner with the project row input_headroom; tests of measure/input_range.py.
   * - 50 Hz rejection of 29.85 dB at ss_1v60_85c, with the rejection row judged at tt alone.
     - serious
     - Each averaging resistor is five 0.9 MOhm units instead of seven, so the loop crosses over near 2.5 kHz at tt.
     - The project row cm_rejection_corners (at least 30 dB at every corner).
   * - A settling tail unfinished at the next edge read as settled (961 ns against a true 1101 ns).
     - serious
     - measure/step.py refuses a segment whose output still moves by more than 0.01% of the step in its last microsecond, and the step benches hold each level for 6 us.
     - tests/test_step.py with the failing case and the same tail on long segments.
   * - Row figures read through device names would void every run once the core is extracted.
     - moderate
     - Row figures come from ports and nets. Device reads moved to signoff/diagnostics/rld_core_diagnostics.toml (``make diagnostics``, schematic). The saturation bench reads ngspice's device tables, which need no names.
     - Every row runs on the extracted core in signoff/rld_driver.toml.
   * - The body error exceeded 5 mV in 2 of 4 seeds, because it follows the untrimmed offset.
     - moderate
     - cm_regulation is a nominal figure and excludes offset, which the README and the datasheet say. The offset row is now met (3 sigma bound of 10.2 mV on the extracted core), but a sigma of 3.3 mV still carries some seeds past 5 mV, so only a trim of the offset would hold the body within 5 mV on every die. No trim is built.
     - offset at ss_1v60_m20c over 40 seeds. The body error over the same 40 seeds is recorded by ``make characterise``, and on the drawn driver 6 of them still exceed 5 mV, the worst reaching 6.77 mV (the characterisation, section "Mismatch at ss_1v60_m20c").
   * - Settling at ss_1v60_m20c was held by the doublet tail (820 ns). The poles bench assumed K = 2 and eight Cc units.
     - moderate
     - The resized core settles in 840 ns there on the extracted core, and every one of 40 seeds within 955 ns. The poles bench reads K by KCL and sums Cc from ngspice's capacitor table.
     - settling at every corner; poles in the diagnostics configuration.

Review of the drawn core and the plan for the modes
---------------------------------------------------

The drawn core and the model were read with a nodal model built from each device's operating point at three corners, which matches ngspice's loop gain within 0.01 MHz and 0.1 deg, with scratch runs of resized copies and a clean clone's CI. The plan for power-down, the lead-off flag, the dry-electrode network and the drawn cells was then read by hand calculation with a small Python model of the common-mode loop; no circuit was simulated for that part.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0.89 MHz at ss_1v60_m20c and 1.19 MHz at tt with 120 pF, 57.8 deg at ff_1v95_85c with 150 pF. The output pole and the IFPC zero sit at the crossover, internal poles cost only 6 to 8 deg, and exact cancellation costs about 137 uA in M14.
     - serious
     - The locked limits record the unity-gain row as out of reach, with four attempts. Each attempt has a record under doc/attempts/ and a script that runs it again on a copy; the fourth, a bias resistor trimmed to its 27 C value, gives 1.44 MHz at tt and 1.08 MHz at ss_1v60_m20c. The design notes and signoff/pending carry the corrected analysis.
     - unity_gain_freq at every corner, still printed as unmet with its best figure; ``make release`` ends SIGNOFF OPEN with it as the only open item.
   * - The common-mode loop keeps 17.4 deg with a resistive 1 MOhm electrode and 400 pF of body at ff_1v95_m20c.
     - serious
     - Rz (9.9 MOhm) in series with Cf on the RLD side, and Cs (3.6 pF) from SUM to RLD, taken out of Cf's fourteen units.
     - Project rows cm_margin_dry and cm_margin_wet (at least 45 deg at every corner); ``make characterise`` runs the whole electrode grid and the body's recovery from a charge step at its dry end.
   * - Over 40 seeds at tt the supply current spread with a sigma of 8.4 uA, and 5 of 40 seeds passed 120 uA.
     - moderate
     - The spread was broken down by device group. Four fifths came from the bias, whose mirror, sink and VBP diode are now four units each. The sigma fell from 8.1 to 5.1 uA on the same 40 seeds; M3N's share stays, because a larger unit would lower the NFF pole.
     - The design notes, section "Supply current with mismatch", with both 40-seed runs; the datasheet gives the 40-seed figure.
   * - M14's centroid sat 0.3 slot to the left of M3N's and half a row pitch away.
     - moderate
     - M14 fills every free slot of M3N's row and the three spare dummies were placed for the best centroid, which now sits 33 nm from M3N's axis along the rows. Across the rows it stays 15/33 of a row pitch away, because M14's 33 units need both rows of the array and M3N is a single unit in one of them.
     - LVS of the drawn core (signoff/rld_core.toml); the layout notes give the placement.
   * - The settling script refused a step whose slow tail was 99.98% settled at the next edge, and mismatch_yield would score such a seed as failed.
     - moderate
     - measure/step.py extrapolates a steadily decaying tail over its last microsecond, measures against the extrapolated final value, and refuses the record only where the rest of the tail could move the settling figure by more than 1%.
     - tests/test_step.py: a 4% doublet tail of 600 ns that must be measured within 2 ns of its brute-force answer, and the 3% tail of 1 us cut by the next edge, which must still be refused.
   * - ``.ci/run`` and ``make gds`` stopped at once where $PYTHON_EXE was unset.
     - moderate
     - requirements.txt carries klayout, and ``make gds`` draws with the project's venv where $PYTHON_EXE is unset or lacks the module.
     - ``.ci/run`` in a clean clone with an empty HOME and $PYTHON_EXE unset.
   * - Rz alone makes the amplifier's loop inside the driver ring: 22 to 37 deg, and oscillation with 12 to 20 MOhm and 2 pF on SUM.
     - serious
     - Cs across Cf and Rz.
     - Project row inner_loop_margin (at least 45 deg with 60 and 150 pF, wet 10 kOhm electrodes and 100 pF), measured by voltage and current injection at the core's output. Without Cs it reads -2.8 and -6.5 deg at ff_1v95_m20c.
   * - An open lead with no mains never trips a flag, because the body keeps its charge.
     - serious
     - Detection is held with the mains on only, and the datasheet says that it relies on the body's drift.
     - Project row loff_open_high, with the body model's 5 V of mains.
   * - A flag on RLD's level trips on a working loop with dry electrodes, where RLD swings about 0.75 V peak.
     - serious
     - LOFF watches SUM, the integrator's virtual ground, through a window about VMID.
     - Project rows loff_steady and loff_dry (LOFF low with the body model and at the dry point, mains on); loff_dry prints RLD's swing beside SUM's residue.
   * - After power-on or PD, the loop settles for up to a millisecond, and a pulse stretcher long enough to hide it cannot be built from an RC or a pA current.
     - serious
     - No stretcher. LOFF is the raw window output, and every node of rld_loff sits at a rail in power-down.
     - Project row loff_powerdown (LOFF low in power-down with SUM outside the window); the datasheet says that the chip's digital filters LOFF.
   * - M13, a pfet_01v8_lvt of W/L 228, might pass 0.1 to 0.5 uA into RLD in power-down at ff_1v95_85c.
     - serious
     - One operating point read it first (564 nA at ff_1v95_85c, pd_leakage in ``make diagnostics``), which is inside the 1 uA budget, so no standard-threshold switch was added to M13's source.
     - Project row pd_rld_current (at most 1 uA with RLD at VSS and at VDD, every corner).
   * - The whole driver comes to about 0.09 mm2 before straps, and the 900 um resistor units must be split for LVS.
     - moderate
     - The area aim is 0.12 mm2, reported and not a row. Every cell and the top level are drawn, and the driver comes to 0.119 mm2 (380.4 x 312.0 um). Every 900 um unit is drawn as 18 straight segments of 50 um, which LVS merges back into the schematic's units.
     - rld_driver.area_um2 in signoff/rld_driver_drawn.toml and each cell's area_um2 in its own configuration; lvs of signoff/rld_vref.toml and signoff/rld_cmnet.toml, and the planted fault averaging_unit_strapped, which straps one node of ELA's averaging string to ERA's and which lvs catches.

Review of the modes
-------------------

The power-down, the lead-off flag and the dry-electrode network were read at their netlists, with scratch simulations of the extracted core and the schematic cells at the five sign-off corners (nominal, no seeds), and the measurement scripts that came with the modes were run on records built from analytic models that their tests had not seen.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A DC offset between the right-leg electrode and the arms' mean moves RLD's average by the offset. At the dry point (1 MOhm, 5 V of mains through 400 pF) RLD already swings 0.046 to 1.556 V at ss_1v60_m20c, so +100 mV clips it, the body carries 67 mV p-p of mains and LOFF is high 4.7% of the time. No bench had an offset, and the datasheet said that SUM stays within a millivolt of VMID whatever the electrodes do.
     - serious
     - The body model has an offset source in the right-leg electrode. The offset rows are judged where the supply leaves room for 300 mV (wet 10 kOhm electrodes with 400 pF, dry 1 MOhm electrodes with 200 pF), and the datasheet gives the envelope at the dry point with 400 pF and no longer makes the claim about SUM.
     - Project rows offset_rejection_wet, offset_rejection_dry, offset_loff_wet and offset_loff_dry (cm_offset at +300 and -300 mV, every corner); tests/test_cm_offset.py. At the dry point with 400 pF and +300 mV the bench reads 19.1 dB and LOFF high at ss_1v60_m20c. The envelope comes from cm_offset_envelope in signoff/characterise/rld_characterise.toml (tests/test_cm_offset_envelope.py).
   * - Wake-up and power-on at the dry point (resistive 1 MOhm electrodes, 400 pF) miss 1 ms: RLD sits at VDD for about 250 us, Cf winds up, and the body overshoots by 110 to 121 mV (1115 us at ss_1v60_m20c, 1158 us at ss_1v60_85c). The wake-up and start-up rows used the wet body model only.
     - serious
     - rld_freeze opens Cf's path while SUM is 98 to 118 mV or more from VMID, about twice the lead-off window, so Cf keeps its state while RLD is railed. A clamp on SUM was tried first in a loop model and left the windup, because Cf still charges through Rz.
     - Project rows wake_up_dry and startup_dry (at most 1000 us at every corner, 1 us and 1 ms ramps for start-up); the planted fault freeze_switch_never_opens, caught by wake_up_dry.
   * - PD held high through a 1 ms supply ramp does not hold the driver off. The LVT beta multiplier starts below the supply at which the standard-threshold PD switches work, and RLD rises to 0.47 V at tt and 0.73 V at ff_1v95_85c.
     - moderate
     - A pfet_01v8 with PD on its gate in series with the beta multiplier's branches. The rise of RLD turned out to come from the core: OUT1's pull-up was a standard-threshold device and let M13's gate lag the supply, so it is now a pfet_01v8_lvt, and the core was drawn again.
     - Project rows pd_ramp_current (supply current above the ramp's displacement current, at most 2 uA), pd_ramp_bias_current (the bias's own current, at most 100 nA) and pd_ramp_rld_current (RLD's current into its load and the body, at most 1 uA), all on pd_ramp at every corner; tests/test_pd_ramp.py; the planted fault bias_switch_bypassed, caught by pd_ramp_bias_current (183 nA at ff_1v95_85c).
   * - The driver model integrates on Cf alone, so its 50 Hz loop gain is 1.3 dB high, and no row compares its common-mode loop with the transistors.
     - moderate
     - Cs is in the parameter file and the model, which steps the voltages across Cs and Cf as two states.
     - Project row model_cm_rejection (the model's 50 Hz rejection within 1 dB of the whole driver's, every corner, model bench); tests/test_model.py against the loop solved in closed form, where leaving Cs out moves the answer by 1.3 dB.
   * - loop_gain.py accepts an injection record whose sign is flipped; loff_open.py counts only the high time, so a flag that chatters still reads above 0.75; loff_thresholds.py reads a window from a hysteresis loop that runs backwards; body_step.py has no least run length.
     - moderate
     - Each injection record must be positive real at DC on its own; loff_open.py counts LOFF's falling edges away from the mains' zero crossings; loff_thresholds.py refuses a loop that runs backwards; body_step.py takes a least run length.
     - tests/test_loop_gain.py (a flipped record at a break whose loading falls above 1 MHz, in both orders), tests/test_loff.py (chatter, a double dip, a backwards loop), tests/test_body_step.py (a run cut as the ring passes through the band); the project row loff_open_clean.
   * - A stray 707-line copy of the layout script was committed.
     - minor
     - Removed.
     - None needed.
