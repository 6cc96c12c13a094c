Design notes
============

These notes keep what the first cut of the right-leg driver taught us: how its figures compare with the budgets of the architecture, and each design failure met while building it, with its cause and fix. Every figure here is from the schematic, with estimated wire loads and no mismatch unless a seed count is given.

The figures come from the runs named here. The rows are from ``signoff run signoff/rld_driver.toml`` (whole, all five corners, 40 seeds for the mismatch rows). z1, p1, the input pair's operating point and the IFPC mirror ratio are from the diagnostic benches (``make diagnostics``, which runs ``signoff sim signoff/diagnostics/rld_core_diagnostics.toml ... --schematic``), because they read devices by name and have no row. The input headroom and the saturation margins are from ``signoff sim signoff/rld_driver.toml BENCH --corner CORNER --samples 0`` runs of input_range and saturation at each corner, made after those benches were reworked. A few figures describe earlier versions of the schematic that were not kept (the tail and bias unit currents at ss_1v60_m20c, the trial with 2 um PMOS units, and the figures inside the design failures). They come from scratch ngspice runs of those versions, whose decks and logs were not kept.

First cut against the budgets
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Quantity at tt_1v80_27c
     - Budget
     - First cut
     - Comment
   * - DC open-loop gain (open_loop)
     - 100 dB
     - 94.8 dB
     - The first stage gives less than its 70 dB share, see failure 1 below.
   * - Unity-gain frequency, 120 pF (open_loop)
     - 2.0 MHz
     - 1.56 MHz
     - Meets the specification's 1.5 MHz with 4% to spare. gm13 is 1.48 mS against 1.7 mS, and the input devices run at gm/Id 19.3 against 23.
   * - Unity-gain frequency, 60 and 150 pF (open_loop)
     - 2.4 and 1.8 MHz
     - 1.88 and 1.45 MHz
     - Lower by the same 20% as at 120 pF.
   * - Phase margin, 60, 120 and 150 pF (open_loop)
     - 84, 67 and 62 deg
     - 79.3, 64.0 and 59.0 deg
     - 90 pF gives 70.5 deg. The lowest margin is at 150 pF, as the nodal model said.
   * - IFPC zero z1 and output pole p1 (poles)
     - z1 near 2 p1, p1 2.3 MHz
     - z1 4.27 MHz, p1 1.97 MHz
     - z1/p1 is 2.2. gmf/Gm1 is 5.6 against 5.5. p1 is gm13/CL.
   * - 1% settling of 100 mV (follower_step)
     - 0.5 us
     - 533 ns
     - 820 ns at ss_1v60_m20c, the worst corner.
   * - Supply current of the whole driver (cm_loop)
     - about 114 uA
     - 114.5 uA
     - The amplifier and bias draw 112.6 uA of it (open_loop, idd_amp_ua).

At the other corners the first cut misses four binding rows, which stand in signoff/pending with their figures. The largest miss is the unity-gain frequency at the slow corners (0.98 MHz at ss_1v60_m20c and 1.28 MHz at ss_1v60_85c, against 1.58 MHz that the nodal model gave for ss_1v60_85c). The budget allowed the constant-gm bias to lower every current by about 15% where the resistor is high. The core current actually falls from 113 uA at tt to 68 uA at ss_1v60_m20c, because the beta multiplier's current in weak inversion goes as T/R and the tail units see a different source-drain voltage from the bias units (0.60 uA against 0.68 uA a unit at ss_1v60_m20c, from a scratch run). In another scratch run, making the PMOS units 2 um long narrowed the spread (ss_1v60_m20c current went from 0.60 to 0.68 of tt) but lowered tt to 1.41 MHz, so it was reverted. This is the trade-off of the design review's seventh finding, and its fallback, a bias trim against the resistor corner, needs the plan reviewed again.

At ff_1v95_85c the DC gain falls to 72.4 dB. M13 needs a source-gate voltage of only 0.25 V there, so OUT1 sits at 1.70 V and the output-side load cascode M10 runs in triode (VDS 62 mV against VDSAT 103 mV), read from the operating point of the open_loop run at that corner. The phase margin with 150 pF is 53.6 deg at the same corner, and has not been analysed yet.

The untrimmed offset at ss_1v60_m20c has a sigma of 5.1 mV over 40 seeds, or 15.5 mV at 3 sigma, against a budget of 8 mV. A hand estimate puts about 3 mV of input-referred sigma in each 1 um2 diode of the NMOS mirrors (3.4 mV um of threshold mismatch over 1 um2, scaled by the gm ratio of 0.92). Of 40 seeds at that corner, 37 meet both phase margin and settling. The three that miss all settle too slowly (1004 to 1103 ns), at IFPC mirror ratios of 29 to 31. The ratio I(M14)/I(M3N) has a mean of 33.8 and a sigma of 10%, three times the 3.5% that a 2 um2 unit was expected to give, because M3N is a single 1 um2 unit.

Input headroom holds at every corner. The input_range bench steps the input up from VDD/2 in 10 mV rungs and takes the upper limit where the core's supply current or the unity-gain frequency has fallen 10% from its value at VDD/2. At ss_1v60_m20c the two fall together and the unity-gain frequency crosses first, at 0.983 V, which leaves 133 mV above the step's top (0.85 V). The other corners keep 276 to 480 mV. An earlier version of the bench took the limit from the follower's DC error and read 553 mV there, because the error stays flat while the pair turns off. With the input at the step's top the input devices run at gm/Id 21.5 with a source-gate voltage of 0.49 V, and the tail keeps 260 mV across it (input_pair).

Every MOSFET of rld_core should keep VDS - VDSAT of at least 50 mV at VDD/2 and at both ends of the 100 mV step, and none of the corners meets it yet. The saturation bench finds the least margin in xmcp2 everywhere (-24 mV at ss_1v60_m20c, -70 mV at tt, -122 mV at ff_1v95_85c). That device sits under the diode of the PMOS cascode bias and runs in triode to set the load drop, so the row asks for a change of that bias. Without it the least margin is 107 mV at tt (M7 and M8) and 67 mV at ss_1v60_m20c (xmbp), while at ff_1v95_85c the load cascodes M10 and M9 run in triode (-40 and -19 mV).

The common-mode loop meets its rows at tt with 32.0 dB of 50 Hz rejection (limit 30 dB) and 0.09 mV of regulation error. A scratch .ac of the loop, broken at RLD with the body's 50 Hz source at zero, gave a crossover of 1.80 kHz with 65.5 deg at tt. That is more margin than the planned 58 deg, because the 47 nF of each electrode bypasses its 51 kOhm at kHz frequencies, which moves the body pole from 3.2 kHz to about 4 kHz. Start-up takes at most 395 us (ff_1v95_85c, 1 us ramp). After the 1 us ramp the body overshoots mid-rail by about 120 mV while the integrator winds up, and then settles.

Design failures
---------------

Input devices too short for the gain
   With the input devices and load cascodes at L 0.35 um the first stage gave 82 dB and the loop crossed at 1.03 MHz. pfet_01v8_lvt in weak inversion at that length has a gm/gds of only about 11. The input devices and load cascodes went to L 1 um and M13 to L 0.7 um, which brought the gain to 95 dB.

Input devices on INP sharing unequally
   The two input devices on INP split their current 3.1 to 1.9 uA, because drain-induced barrier lowering acted on drains at 0.27 V (folding node) and 0.65 V (NFF). VCN now comes from two stacked diodes, which put the folding nodes XA and XB at the NFF level (within 6 mV at tt). That also gives the K and N mirrors equal drain voltages.

Start-up pull-up that could not be overpowered
   The first start-up pull-up was a pfet_01v8_lvt with its gate at VSS. It drew 1.1 uA and held the start-up node high once the core ran. It is now a pfet_01v8 of 0.42/20 um with its gate on VBN, which draws 64 nA once the bias runs.

pfet_01v8 threshold too high for 1.6 V
   pfet_01v8 has a threshold of about 1.0 V in magnitude here, which leaves no headroom at 1.6 V. Every PMOS of the amplifier and bias is pfet_01v8_lvt, except the start-up pull-up, which should conduct weakly.

Records with repeated time points
   measure/step.py refused follower_step records at the slow corners because the scale did not increase. The solver takes sub-femtosecond steps at the input edges, which wrdata's default nine digits print as repeated times. follower_step resamples its record onto the 2 ns grid with linearize. mismatch_yield and startup set numdgt to 12 instead, which keeps the solver's own points.

Supply ramp that did not ramp
   With a DC value on the ramp source, ngspice took that value for the transient's initial operating point, so cm_loop started at full supply. The ramp source now has no DC value, and the bench sets its DC value with alter before the .ac run so that the .ac operating point sits at the corner's supply.

Measurement window past the end of a run
   A meas window that lies past the end of a transient reads 0 with no error, which was seen with a deliberately shortened run. cm_loop now prints no figure, and says so, when its transient ends before the window.

Pole-zero analysis that returns unstable poles
   ngspice's .pz returned right-half-plane pole pairs for the open-loop core, whose loop gain shows it stable, and aborted on the closed follower. The poles bench therefore computes z1 = Gm1 gm13/((gmf - Gm1) Cc) and p1 = gm13/CL from the small-signal parameters at the operating point, with Gm1 = (1+K) gm1 and gmf taken from the M14 and M3N transconductances.

Control-language names with a dot
   In ngspice's control language, ``loop_$load.txt`` reads the variable ``load.txt``, which is empty, and ``xm14_$&unit.m...`` fails the same way. The benches write ``{$load}`` and ``{$&unit}``.
