Design notes
============

These notes keep what the right-leg driver taught us while its corners were closed and its cells were drawn: the design changes and the numbers that chose them, the offset budget, the rows that are still missed with their attempts, and each design failure met, with its cause and fix. The first cut's own figures are kept further down for comparison.

Unless a figure says otherwise, it comes from one whole ``signoff run signoff/rld_driver.toml`` (five corners, 40 seeds for offset and mismatch_yield), named with its commit. Since commit 3352451 every bench simulates the six extracted cells (Magic, capacitance only). Earlier runs simulated the extracted core with the other cells as schematics, and their figures say "extracted core". Figures marked scratch come from single ngspice or ``signoff sim`` runs of intermediate versions whose decks were not kept.

Margins reached
---------------

Against the worst corner with every cell extracted, the met rows keep these margins in the sign-off run of ``.ci/run`` on commit 3352451: phase margin 57.8 deg against 55 (5%, ff_1v95_85c with 150 pF), settling 831 ns against 1000 (17%), offset 7.3 mV against 12 (39%; 9.1 mV over 200 seeds, section "The drawn driver"), all 40 seeds against 38, supply current 112.9 uA against 120 (6%), DC gain 95.9 dB against 85, rejection 32.6 dB against 30 at every corner, and the dry start-up 928 us against 1000 (7%, ss_1v60_85c). The 10% aimed for is reached by settling, offset and the seeds, and not by phase margin, supply current or the dry start-up. The first two trade against the unity-gain frequency, which is still missed.

Design changes
--------------

Bias
   The first cut's NMOS reference sat in moderate inversion, so the core current at ss_1v60_m20c fell to 0.60 of tt. rld_bias is now a beta multiplier whose reference pair is pfet_01v8_lvt at the input devices' current density (109 um/um of W/L for each uA, 0.5 uA a branch), with the 1:4 device ratio and its resistor on the PMOS side. L is 2 um for the pair, 4 um for the NMOS mirror and 2 um for the tail units, so that drain-induced lowering stays out of the ratios. A third branch makes VBP from half a tail unit. The start-up kick pulls the PMOS gates down. The core current against tt, from open_loop on the extracted core, is:

   .. list-table::
      :header-rows: 1

      * - Corner
        - tt_1v80_27c
        - ss_1v60_m20c
        - ss_1v60_85c
        - ff_1v95_m20c
        - ff_1v95_85c
      * - Amplifier and bias current, uA
        - 110.0
        - 79.3
        - 98.5
        - 130.8
        - 150.8
      * - Share of tt
        - 1
        - 0.72
        - 0.89
        - 1.19
        - 1.37

   The NMOS mirror (xna, xnb), the tail branch's sink (xnc) and the VBP diode (xpd) are each four units now, two in series in each of two strings. That keeps each unit's W/L and L with four times the area, which halves their share of the supply current's spread with mismatch (section "Supply current with mismatch" below).

   The bias still falls short of a constant gm at ss_1v60_m20c (0.85 of tt would be needed), because the moderate-inversion beta multiplier is only roughly constant-gm and the PMOS branches see different drain voltages. Two other references were tried in scratch runs and dropped: an NMOS pair in deep weak inversion, which is PTAT (0.69 of tt at ss_1v60_m20c, 1.41 at ff_1v95_85c), and a resistor across the NMOS diode to add a VGS/R share, whose current jumped between 19 and 142 uA over the corners.

First stage
   The input devices are 300/1 um (W/L 300, 300 um2), which puts their source-gate voltage high enough at 85 C for the slew step's bottom (VDD/2 - 0.35 V) to stay in range at 1.6 V. The mirror units on NFF (M3N, M3 and M14) are 1.4/1 um and those on N4 are 2.8/2 um, both at W/L 1.4. The N4 side is larger because its area costs no NFF pole. The folding cascodes M5 and M6 are 15/0.5 um, in weak inversion, so that VCN leaves xmbp room at 1.6 V and -20 C. The load M7 and M8 runs at W/L 12 (24/2 um) and its cascodes M9 and M10 at W/L 96 (192/2 um). VCP now comes from a single diode at 20 times the cascodes' current density. The first cut's lower device under that diode ran in triode by design, which no saturation row can pass.

Second stage
   M13 is 160/0.7 um, in moderate inversion, so that its source-gate voltage at ff_1v95_85c leaves both load devices on the OUT1 side 50 mV of margin. N stays 33, and Cc is eight 32 um MIM units, 16.3 pF. Cc was raised step by step from 9.8 pF until the drawn core kept 55 deg with 150 pF at the fast corners (see below).

Common-mode network
   Each averaging resistor is five 0.9 MOhm units instead of seven, so the loop crosses over near 2.5 kHz at tt and 50 Hz rejection keeps 32.8 dB at ss_1v60_85c, where R and C are both high (29.85 dB before).

   With a dry electrode the loop lost its margin (17.4 deg with a resistive 1 MOhm electrode and 400 pF of body at ff_1v95_m20c), because the electrode adds to the 200 kOhm protection resistor and pulls the body pole down to about 330 Hz, under the crossover. Cf is now followed by Rz on the RLD side, and Cs runs from SUM to RLD across both. Rz is eleven of the averaging strings' 0.9 MOhm units (9.9 MOhm), so Rz/R_eq stays 4.4 at every corner and the zero (Rz Cf of 217 us, near 730 Hz) follows the crossover. Cs takes two of the fourteen 30 um MIM units and Cf the other twelve (3.6 and 21.9 pF), so the integrator's low-frequency gain and the 50 Hz rejection are unchanged and no MIM area was added. Rz adds about 3500 um2 of drawn poly.

   Cs is needed because Rz alone makes the amplifier's own loop inside the driver ring. Above Rz Cf's zero the feedback from RLD to SUM through Rz falls to about 0.18, and with only the input and wire capacitance on SUM that loop rings near 190 kHz. In a scratch copy without Cs, inner_loop reads -2.8 deg with 60 pF and -6.5 deg with 150 pF at ff_1v95_m20c. Rz and Cs were chosen on scratch runs of the common-mode loop (schematic, ff_1v95_m20c):

   .. list-table::
      :header-rows: 1

      * - Rz
        - Rz Cf
        - Dry, 1 MOhm and 400 pF
        - Wet, 10 kOhm and 100 pF
        - Wet, 400 pF, ss_1v60_85c
      * - 8.1 MOhm
        - 177 us
        - 53.5 deg
        - 62.8 deg
        - 64.5 deg
      * - 9.9 MOhm
        - 217 us
        - 57.5 deg
        - 56.7 deg
        - 57.3 deg
      * - 13.5 MOhm
        - 296 us
        - 60.0 deg
        - 49.4 deg
        - 47.7 deg

   A larger Rz gains little with the dry electrode and costs the wet points with 400 pF, so 9.9 MOhm balances the two ends of the grid. More Cs takes back the zero's phase lead with dry electrodes (6 pF gave 55.8 deg there), and less leaves the wet points short (2.5 pF gave 53.2 deg). The zero leaves a slow tail of about Rz Cf in the body's settling, which raised the worst body error of cm_regulation from 0.66 to about 1 mV (ss_1v60_85c), still well inside 5 mV.

Anti-windup
   With resistive 1 MOhm electrodes and 400 pF of body, the body starts near VSS at wake-up and at power-on, RLD sits at VDD for about 250 us against the body's 480 us time constant, and Cf integrates the whole error meanwhile. The body then overshot mid-rail by 110 to 121 mV and took 1115 us to settle at ss_1v60_m20c and 1158 us at ss_1v60_85c (the design review, section "Review of the modes"). rld_freeze now opens Cf's path while SUM is far outside the lead-off window, so Cf keeps the state it had before RLD railed. SUM leaves VMID by more than a few millivolts only while RLD is railed (13 mV at most in normal operation with dry electrodes, 400 pF and mains), so SUM itself serves as the rail detector.

   The cell has two comparators of the lead-off flag's kind, with a 16:1 input ratio in place of 4:1, so they trip at n UT ln 16 from VMID, about twice the flag's window at every corner and far inside an open lead's excursion. A scratch sweep of SUM through the cell (schematic, with rld_bias and rld_vref) put the thresholds 98 to 118 mV from VMID over the five corners, against the flag's 49 to 65 mV. Their NOR drives an nfet_01v8 switch (4/0.5 um) between SUM and Cf's top plate, which is now a port of rld_cmnet (CF). An NMOS alone is used because a PMOS would forward-bias its drain into the n-well once RLD railed high lifts CF above VDD. Only gates sit on VMID and the comparators draw from the supplies, 0.29 uA at tt (0.45 uA with SUM outside the window). In power-down the comparator outputs are held low, so the switch stays closed and Cf is held as before. The comparators have no hysteresis, so the switch's gate passes slowly through mid-supply and eases Cf back in as SUM returns.

   Three ways were compared first in a small Python model of the loop (scratch, not kept) with the ss_1v60_m20c values (ideal amplifier of 0.9 MHz with rails, Cf, Rz, Cs, R_eq and the body path), which reproduced the overshoot (1105 us without anti-windup). A clamp on SUM at 80 to 300 mV from VMID gave 1074 to 1097 us, because Cf still charges through Rz from the railed RLD to the clamped SUM. A switch that shorts Cf while RLD is railed gave 835 to 867 us: the loop then leaves the rail on Rz's proportional path with the body still about 170 mV low, and settles on the slow Rz Cf tail. Opening Cf's path while SUM is beyond 80 to 130 mV gave 718 to 820 us. On the extracted core the dry wake-up now takes 618 to 842 us and the dry start-up 768 to 922 us over the corners (wake_up_dry and startup_dry in the sign-off run of ``.ci/run`` on commit bf7e4d0, worst at ss_1v60_85c, with OUT1's LVT pull-up in). With the switch's gate tied to VDD in a scratch copy, the dry wake-up had not settled 1100 us after PD fell at either slow corner. The wet wake-up also became faster (216 us at worst, from 327 us), and no small-signal row moved by more than 0.2 deg or 0.3 uA (supply current 113.8 uA at tt).

   An offset source in the right-leg electrode (benches/body_params.sp, parameter offset, 0 by default) moves RLD's average by the offset. cm_offset judges +300 and -300 mV with wet 10 kOhm electrodes and 400 pF, and with dry 1 MOhm electrodes and 200 pF, where 0.38 V of mains swing and 0.3 V of offset leave about 0.12 V to the rail at 1.6 V. The rejection comes from the transient, because RLD may clip: measure/cm_offset.py projects the driven and passive bodies on 50 Hz over the last three periods after 20 ms of settling, as measure/mains.py does for the ladder, and also takes LOFF's peak. At the dry point with 400 pF and +300 mV, where the supply leaves no room, the bench reads 19.1 dB and LOFF at 100% of VDD (ss_1v60_m20c), so it fails a clipped loop.

Power-down
   PD pulls VBP to VDD and VBN to VSS in rld_bias, holds the start-up node low and opens the start-up pull-up's source, and pulls the reference gates G up, so no branch of the beta multiplier conducts. Releasing PD leaves the bias in its zero-current state with the start-up node free, so it starts through the same kick as at power-on. In rld_core, rld_cs has its own inverter, a 0.42/1 um pfet_01v8_lvt that pulls OUT1 to VDD (see below for why it is LVT) and a 0.42/0.5 um nfet_01v8 that pulls NFF to VSS, so that M13 and M14 are both off and RLD floats. In rld_vref a 20/0.5 um nfet_01v8 under the lower resistor opens the divider, and VMID then rises to VDD through the upper half. Its on-resistance raises VMID by 0.05 mV at tt.

   M13 is a pfet_01v8_lvt of W/L 228, so its leakage at VSG = 0 was read first, with RLD held at 0 V (pd_leakage in ``make diagnostics``, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - tt_1v80_27c
        - ss_1v60_m20c
        - ss_1v60_85c
        - ff_1v95_m20c
        - ff_1v95_85c
      * - M13 leakage into RLD at 0 V, nA
        - 1.9
        - 0.001
        - 9.2
        - 0.5
        - 564
      * - M14 leakage from RLD at VDD, nA
        - 0.003
        - 0.00004
        - 0.06
        - 0.0001
        - 0.13

   564 nA stays inside the 1 uA budget for the RLD current in power-down, so no standard-threshold switch was put in M13's source, which leaves the saturation margin of the output side as it was. At ff_1v95_85c that leakage holds a released RLD near 0.5 V across the 1 MOhm cable load.

   A chip's reset holds PD high while the supply ramps, so PD follows VDD up. The switches on PDB are pfet_01v8 behind an inverter and work only above about 1 V, and the LVT beta multiplier started below that, at 0.4 to 0.5 V of supply. The reference diode and the degeneration resistor therefore take their supply through a 4/0.5 um pfet_01v8 whose gate is PD itself, which sits at VSG = 0 at any supply while PD is high. Both branches carry the same current through it, so their ratio is kept, and its drop is 2.4 mV at ss_1v60_m20c (a scratch operating point of the bias alone). Releasing PD closes it and leaves the zero-current state, which the kick starts as before: bias_start moved from 4.07 to 4.08 us at ss_1v60_m20c and the supply current at tt from 113.50 to 113.47 uA. With the multiplier's leakage cut, the power-down current at ff_1v95_85c fell from 808 to 728 nA.

   pd_ramp holds PD through 1 ms and 2 ms ramps and releases it 0.2 ms after each. The displacement current scales with the ramp's rate and the conduction current does not, so measure/pd_ramp.py takes 2 I(2 ms) - I(1 ms) at each supply on the ramp, and the current itself while the supply is held. Figures from ``signoff sim signoff/rld_driver.toml pd_ramp --samples 0``, extracted core with the other cells as schematics, before and after the switch:

   .. list-table::
      :header-rows: 1

      * - Corner
        - tt_1v80_27c
        - ss_1v60_m20c
        - ss_1v60_85c
        - ff_1v95_m20c
        - ff_1v95_85c
      * - Current above displacement before, nA
        - 404
        - 307
        - 1260
        - 420
        - 3202
      * - Current above displacement after, nA
        - 399
        - 307
        - 407
        - 420
        - 1449
      * - VBN peak before, mV
        - 254
        - 173
        - 336
        - 170
        - 431
      * - VBN peak after, mV
        - 161
        - 173
        - 195
        - 150
        - 234
      * - RLD peak after, mV
        - 474
        - 415
        - 441
        - 529
        - 723
      * - Current above displacement with OUT1's LVT pull-up, nA
        - 194
        - 182
        - 235
        - 197
        - 819
      * - RLD peak with OUT1's LVT pull-up, mV
        - 171
        - 158
        - 212
        - 163
        - 486

   The remaining VBN peak comes below 0.3 V of supply, where every node drifts with its leakage and nothing conducts to speak of. The two-rate difference takes out whatever scales with the ramp's rate, which includes the cable charge that a conducting M13 delivers, and it is not a bound on the current either, because a slower ramp gives the circuit longer to move. Before the switch it read 3202 nA at ff_1v95_85c while the whole current of the 1 ms record peaked at 2839 nA, since the 2 ms ramp gave the bias longer to start. The bench prints that whole peak (idd_total_na) beside it.

   RLD rose as well while PD was held through the ramp, to 474 mV at tt and 723 mV at ff_1v95_85c, with or without the bias switch, and drove 1747 nA into the cable and the body at ff_1v95_85c. It did not come from the bias. rld_cs's pull-up on OUT1 was a pfet_01v8 on its own PDB, and in a scratch run of the extracted core at ff_1v95_85c OUT1 lagged the supply by 0.1 to 0.15 V between 0.3 and 0.7 V of supply, which the LVT M13 (W/L 228) turns into microamperes. The pull-up is now a 0.42/1 um pfet_01v8_lvt, so it conducts from as low a supply as M13 does, and the core was drawn again with it. At L 0.5 um its leakage into OUT1 cost 1.1 dB of DC gain at ff_1v95_85c (95.0 against 96.2 dB, open_loop on the schematic), which L 1 um gives back (96.1 dB). The project row pd_ramp_rld_current holds RLD's current into its load and the body through the 1 ms ramp to the 1 uA of pd_rld_current, and reads 527 to 611 nA over the corners (``signoff sim signoff/rld_driver.toml pd_ramp --samples 0``, extracted core), most of it the cable's charging while the supply is still under 0.5 V, where no switch can be driven. With the new pull-up the current above the ramp's displacement fell to 182 to 235 nA, and to 819 nA at ff_1v95_85c, where it is now the current with the supply held and M13's leakage into RLD's 1 MOhm load. The body reaches 1% of mid-rail 213 us after the release at tt, 227 us at ss_1v60_m20c and 176 us at ff_1v95_85c (a scratch copy of pd_ramp run on for 1.1 ms past the release, before the new pull-up).

Lead-off flag
   rld_loff is a window comparator on SUM, the integrator's virtual ground, about VMID. Each side is a five-transistor NMOS pair with a PMOS mirror load, whose pair is four units against one. In weak inversion it trips where SUM has moved n UT ln 4 from VMID, and a unit switched onto the weak side while tripped moves its release point to n UT ln 2. The thresholds are therefore PTAT, like the bias. A pfet_01v8 stage with a pull-down limited to about 0.25 uA makes each side's output full swing with no crossover current, and a NOR gate and an inverter combine the two into LOFF. The tails and pull-downs are 2/8 um units off VBN, about 0.25 uA each, and the whole cell draws 0.55 uA at tt with SUM inside the window and 0.85 uA tripped.

   The window must sit outside the amplifier's untrimmed offset (about 10 mV at 3 sigma) and the mains residue at SUM, and far inside the excursion of an open lead, which takes SUM to a rail. The trip points are 49 to 65 mV from VMID over the corners, with 23 to 31 mV of hysteresis. The mains residue turned out far below what was allowed: with a dry 1 MOhm electrode, 400 pF of body and 5 V of mains, RLD swings 755 mV peak while SUM stays within 0.5 mV of VMID, almost all of it the nominal offset (loff_dry, extracted core, tt). The comparator's own spread is about 2 mV of sigma at ss_1v60_m20c, and the smallest window over 40 seeds there is 44.8 mV.

   In power-down every internal node of the cell sits at a rail. The analog nodes go to VDD, because holding the tails at VSS would turn the input devices and their loads on, and each side's output is held low, which holds LOFF low. The cell then draws 0.06 to 0.17 nA.

Offset and the IFPC mirror
--------------------------

The table gives each device group's share of the input-referred offset sigma at ss_1v60_m20c. The sensitivity is the output shift for a 1 mV gate shift of each device, from scratch ngspice runs of the schematic at that corner, and the device's sigma is the architecture's threshold mismatch (10.9 mV um for pfet_01v8_lvt, 3.4 mV um for nfet_01v8) over the square root of its area. This is a calculation from simulated sensitivities, not a hand calculation.

.. list-table::
   :header-rows: 1

   * - Devices
     - Area, um2
     - Threshold sigma, mV
     - Sensitivity, mV/mV
     - Offset sigma, mV
   * - M3N
     - 1.4
     - 2.87
     - 0.48
     - 1.38
   * - M3 (two units)
     - 1.4 each
     - 2.87
     - 0.25
     - 1.02
   * - M4N
     - 5.6
     - 1.44
     - 0.52
     - 0.74
   * - M4 (two units)
     - 5.6 each
     - 1.44
     - 0.27
     - 0.55
   * - M7 and M8
     - 48 each
     - 1.57
     - 0.26
     - 0.57 together
   * - M1b and M2b
     - 300 each
     - 0.63
     - 0.66
     - 0.59 together
   * - M1a and M2a
     - 300 each
     - 0.63
     - 0.34
     - 0.31 together
   * - All
     -
     -
     -
     - 2.13

Over the 40 seeds the extracted core gave a mean of about 1.0 mV and a 3 sigma bound of 9.7 mV (limit 12 mV, sign-off run of ``.ci/run`` before the modes' repairs), a sigma about 1.4 times the threshold-only figure, because the kit's mismatch also moves the current factor. The NFF mirror units dominate. A mirror device in weak inversion at the input devices' current refers almost all of its threshold error to the input, and NFF caps their area, because the NFF pole is about the unit's transit frequency over the 36 gates on that node. In scratch runs on the schematic, taking every mirror unit from 2/0.5 um (1 um2, W/L 4) to 1/1 um cut the 3 sigma bound from 16.6 to 12.2 mV, and 2/2 um units on the N4 side took it to 10.8 mV, at no cost in the NFF pole. The units then grew to 1.4/1 and 2.8/2 um to lower NFF and N4 for the input range.

With OUT1's LVT pull-up and the bias's power-down switch the same 40 seeds give a 3 sigma bound of 10.8 mV (-8.3 to 10.8 mV, sign-off run of ``.ci/run`` on commit bf7e4d0). In scratch copies of that tree, ``signoff sim signoff/rld_driver.toml offset --corner ss_1v60_m20c --samples 40`` read 10.16 mV with the bias switch taken out and 9.66 mV with the core's pull-up put back as well. Neither device is in the signal path at DC (the pull-up is off and leaks picoamperes into OUT1 at that corner, and both branches of the multiplier share the switch), and the 3 sigma bound of 40 seeds has a statistical spread of about 11%, so we take the move to be the seeds' draws falling differently once devices were added and changed. That was not checked further on that tree. With every cell drawn the 40 seeds moved again, to 7.1 mV, and 200 seeds on that tree put the bound at 9.1 mV (section "The drawn driver").

All 40 seeds meet phase margin and settling at ss_1v60_m20c (mismatch_yield). In the run of bf7e4d0 the slowest seed took 989 ns against the nominal 825 ns, and the least phase margin was 65.8 deg. With every cell extracted (run of 3352451) the slowest seed takes 943 ns against the nominal 831 ns, with the same least margin of 65.9 deg, because the seeds' draws fall differently on the extracted netlist. The slowest seed leaves 1 to 6% of margin, so the settling of single parts at the cold slow corner is close to its limit.

Supply current with mismatch
----------------------------

supply_current is judged at tt without mismatch, but over 40 seeds at tt the driver's current spread from 97.0 to 132.5 uA with a sigma of 8.1 uA, and 9 of 40 seeds drew more than 120 uA (``signoff sim signoff/rld_driver.toml cm_loop --corner tt_1v80_27c --samples 40``, extracted core, on the tree of commit 3a7d432). To see where the spread comes from, each device group's gate was shifted by 5 mV in scratch runs of cm_loop on the schematic at tt. The group's sigma is that sensitivity times the architecture's threshold mismatch (10.9 mV um for pfet_01v8_lvt, 3.4 mV um for nfet_01v8) over the square root of the unit's area, divided by the square root of the number of units. This is a calculation from simulated sensitivities. It counts threshold mismatch only, so it gives 6.9 uA where the seeds give 8.1 uA.

.. list-table::
   :header-rows: 1

   * - Group
     - Cell
     - Supply current for 1 mV on every unit
     - Sigma before, uA
     - Sigma now, uA
   * - xpd, VBP diode
     - rld_bias
     - 1.78 uA
     - 4.29
     - 2.17
   * - xnb, NMOS mirror diode
     - rld_bias
     - -2.9 uA
     - 3.49
     - 1.76
   * - xm3n, IFPC mirror diode
     - rld_core
     - -0.83 uA
     - 2.37
     - 2.37
   * - xnc, tail branch sink
     - rld_bias
     - 1.85 uA
     - 2.23
     - 1.11
   * - xna, NMOS mirror
     - rld_bias
     - 1.2 uA
     - 1.45
     - 0.75
   * - xpa, reference diode
     - rld_bias
     - 1.5 uA
     - 1.05
     - 1.14
   * - xm0, tail units
     - rld_core
     - -1.6 uA
     - 0.84
     - 0.85
   * - every other group
     - both
     -
     - 1.6
     - 1.6
   * - All, threshold mismatch only
     -
     -
     - 6.9
     - 4.45

Four fifths of the variance came from the bias, whose every branch the core copies, and the bias is cheap to enlarge. xna, xnb, xnc and xpd are now four units each, which costs no row. With that change the 40 seeds at tt spread from 103.3 to 124.3 uA with a sigma of 5.1 uA, and 5 of 40 draw more than 120 uA (the same command on commit 11fcbed), because the nominal current also rose by 1 uA to 113.5 uA. The rest is mostly M3N, whose single 1.4 um2 unit sets the IFPC mirror's ratio. A larger M3N would lower the NFF pole, which the drawn core's phase margin at the fast corners cannot spare, so it was left as it is.

Unity-gain frequency at the slow corners
----------------------------------------

This row is missed, and the locked limits now record it as out of reach for this output stage within the specification's 120 uA. On the extracted core the crossover with 120 pF is 0.91 MHz at ss_1v60_m20c and 0.95 MHz at ss_1v60_85c, 1.20 MHz at tt and 1.55 to 1.59 MHz at the fast corners (the sign-off run of ``.ci/run``). The row stays in signoff/pending with that figure, and ``make release`` ends SIGNOFF OPEN with it as the only open item.

Four attempts are recorded, each in a file of its own under doc/attempts/ with the script that ran it again on a copy for the record (schematic, five corners):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - Slowest crossover, 120 pF
     - Least phase margin, fast corners, 150 pF
     - Driver current at tt
   * - NMOS-referenced bias, Cc 12 pF (the first cut)
     - 0.98 MHz at ss_1v60_m20c
     - 53.6 deg at ff_1v95_85c
     - 114.5 uA
   * - PMOS-referenced bias, M13 400/0.7 um, Cc 9.8 pF
     - 1.36 MHz at ss_1v60_85c
     - 50.2 deg at ff_1v95_85c
     - 112.6 uA
   * - The same with M13 300/0.7 um and Cc 11.2 pF
     - 1.23 MHz at ss_1v60_85c
     - 53.8 deg at ff_1v95_85c
     - 112.6 uA
   * - Bias resistor trimmed to its 27 C value at each process corner, Cc 12.2 pF
     - 1.08 MHz at ss_1v60_m20c
     - 51.2 deg at ff_1v95_85c
     - 112.0 uA

The second and third attempts show the trade. The crossover at the slow corners and the phase margin at the fast corners move together with Cc, and the fast corners run 1.6 to 1.8 times the slow corners' crossover. The phase budget at tt, from a nodal model of the drawn core's operating points (the design review, section "Review of the drawn core and the plan for the modes"), explains why. The output pole p1 = gm13/CL (1.49 MHz) and the IFPC zero (2.38 MHz) both sit near the crossover, and every internal pole together costs only 6 to 8 deg, so no parasitic takes the margin. Placing the zero exactly on the output pole with 120 pF would take N of about 50, or about 137 uA in M14 alone, and would still leave the crossover at Gm1/(2 pi Cc), 1.53 MHz at tt.

Most of the spread between corners comes from temperature, not from the resistor corner. The beta multiplier's current goes as T/R, and M13, M14 and M3N run at gm/Id 10 to 15, where gm follows the current rather than 1/R. res_high_po itself is 7.8% high at ss_1v60_m20c, 13.8% at ss_1v60_85c and 8.8% low at ff_1v95_85c. The fourth attempt removes the resistor's temperature part with a trim, and tt alone then reaches 1.44 MHz at 56.8 deg with 150 pF, while ss_1v60_m20c still runs at 0.71 of the tt current. Nodal analysis at the operating points puts the cost of 1.5 MHz at every corner, with 55 deg at the fast corners, at about 170 uA at tt.

Saturation margins
------------------

Every MOSFET of the drawn core keeps VDS - VDSAT of at least 51 mV at VDD/2 and at both ends of the 100 mV step (saturation, extracted). The window is narrow on the OUT1 side. At ff_1v95_85c the load devices M8 and M10 share M13's source-gate voltage, and at 1.6 V and -20 C M8's own source-drain voltage sets the margin, so VCP was tuned on scratch runs between the two (xmcp1 from 2.45 to 4.5 um wide, 3.5 um kept). The bench leaves out the drawn dummies, whose terminals share one rail.

The drawn core
--------------

Drawing cost about 3 deg of phase margin at the fast corners with 150 pF against the schematic, most of it in the wiring of NFF, XA, XB and N4 and in TAIL's n-well. The floorplan was changed to put the quad on the mirror rows with short straps for those nets (the layout notes have the figures). The schematic's finger counts now follow the layout, because the layout draws a 1 um unit as two 0.5 um fingers, whose narrow-width threshold shift moved the bias points by tens of millivolts (xmbp read 14 mV of margin on the extracted core against more than 50 mV on the schematic before that).

The drawn passives
------------------

rld_vref and rld_cmnet draw every 900 um res_high_po unit as 18 straight segments of 50 um. The kit's model gives each device a head of about 685 Ohm and 0.247 um more body length, so a drawn unit is 854.6 kOhm at tt against 839.0 kOhm for the schematic's single device (1.9% more). The divider's two halves and the averaging strings and Rz all rise alike, so VMID and Rz/R_eq are unchanged, but the integrator's time constant reads 58.4 us on the extracted rld_cmnet against 57.0 us on the schematic (cmnet_integrator, tt_1v80_27c), and the 50 Hz rejection 0.2 dB less at each corner run (the layout notes have the driver benches). Fewer, longer segments would take back part of it at the cost of a taller row.

The drawn driver
----------------

With every cell drawn, every row of signoff/rld_driver.toml simulates the six extracted cells. The figures here come from the ``.ci/run`` sign-off run of commit 3352451, and the earlier ones from the run of bf7e4d0, where only the core was extracted and the other cells were schematics with estimated wire loads. Every row still holds, and most moved by under 2% (the datasheet's table has them all). These moved more:

- offset: mean and 3 sigma over the 40 seeds at ss_1v60_m20c went from -8.34 and +10.79 mV to -7.28 and +7.05 mV. The core did not change, but the extracted cells bring many new devices into the netlist (the split units of the bias, 18 segments for each resistor unit), so a seed no longer hands the core's devices the same draws. On this tree 200 seeds give -8.16 and +9.06 mV with a sigma of 2.87 mV (``signoff sim signoff/rld_driver.toml offset --corner ss_1v60_m20c --samples 200``, extracted), between the two 40-seed figures, so we read the move as the spread of a 40-seed estimate. The 12 mV limit holds with 3 mV to spare on the 200-seed figure.
- model_cm_rejection: the driver model now reads 0.20 to 0.21 dB less 50 Hz rejection than the transistors at every corner, against 0.10 to 0.13 dB (34.50 against 34.70 dB at tt_1v80_27c, limit 1 dB). The model bench fits R_eq 2.28 MOhm, Rz 9.98 MOhm, Cf 22.39 pF and Cs 3.83 pF from the extracted network at tt. The extra 0.1 dB was not traced further.
- bias_start: 4.26 us at ss_1v60_m20c against 4.08 us, from the drawn bias's 1.1 pF of wiring (the layout notes, section on the bias).
- LOFF's peak level while the loop regulates (loff_steady, loff_dry, offset_loff_wet and offset_loff_dry) reaches 0.11% of VDD (ss_1v60_85c, wet, +300 mV), about 1.8 mV, against 0.09% before and 10% allowed. loff_powerdown reaches 0.059% against 0.009%. We expect the extracted flag's wiring to couple SUM's mains ripple onto LOFF, but that was not traced.
- Start-up at tt_1v80_27c is 301 us against 307 us, and the two wake-up rows at ss_1v60_85c are 221 and 216 us against 216 and 212 us. The power-down currents moved by under 0.2 nA at tt (pd_supply_current_tt 3.44 against 3.28 nA).

The straps between the cells change nothing that a row sees. drawn_cm_rejection, on the flat extraction of the whole driver with its channel, reads 34.705, 33.068 and 36.561 dB at tt_1v80_27c, ss_1v60_m20c and ff_1v95_85c, and cm_rejection_corners, on the six extracted cells without the channel, 34.704, 33.067 and 36.559 dB. The channel adds about 263 fF of wiring (5413 fF for the whole driver against 5150 fF in the six cells, the wiring figures of the same run).

First cut against the budgets
-----------------------------

These are the first cut's figures, from the signoff run of that tree on its schematic with estimated wire loads, kept for comparison with the changes above.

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

The common-mode loop meets its rows at tt with 32.0 dB of 50 Hz rejection (limit 30 dB) and 0.09 mV of regulation error. A scratch .ac of the loop, broken at RLD with the body's 50 Hz source at zero, gave a crossover of 1.80 kHz with 65.5 deg at tt. That is more margin than the planned 58 deg, because the 47 nF of each electrode bypasses its 51 kOhm at kHz frequencies, which moves the body pole from 3.2 kHz to about 4 kHz. Start-up takes at most 395 us (ff_1v95_85c, 1 us ramp). After the 1 us ramp the body overshoots mid-rail by about 120 mV while the integrator winds up, and then settles.

Known weaknesses
----------------

These do not fail a row of the specification, and the datasheet states each of them.

Supply current with mismatch
   supply_current is judged at tt without mismatch (113.5 uA). Over 40 seeds at tt the supply current has a sigma of 5.1 uA, and 5 of 40 seeds draw more than 120 uA (section "Supply current with mismatch" above, given in the datasheet).

Body error with mismatch
   The body follows the amplifier's untrimmed offset (sigma 3.1 mV), so 6 of 40 seeds at ss_1v60_m20c leave the body more than 5 mV from mid-rail, the worst at 6.77 mV (``make characterise`` on the drawn driver with the layouts of 3352451, cm_loop over 40 seeds with every cell extracted, given in the characterisation, section "Mismatch at ss_1v60_m20c").

Model agreement
   The model is within the specification's 20% at every corner (8.3 to 15.4%), but above the 10% aimed for at ss_1v60_m20c, ss_1v60_85c and ff_1v95_85c (model bench of the whole sign-off run, model against the extracted core). Its linear path leaves out the IFPC feedforward's large-signal behaviour, which slows the transistors' rising 100 mV edge (the model notes, section "Where the model falls short").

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

Start-up sink too weak for a deeper reference
   With the bias's NMOS diode moved to 40/2 um, the 4/2 um start-up sink on VBN carried 0.1 uA, less than the start-up pull-up, so the start-up node stayed high and the kick fed the bias 39 nA for good (core current 133 uA at tt). In the present bias the sink is again the size of the NMOS unit it copies.

Kick that stalls below the NMOS threshold
   A kick from the PMOS diode into VBN works as a follower, so it stops near NS minus a threshold. At ss_1v60_m20c that left VBN at 0.5 V, below the NMOS threshold, and the bias took 74 us to start. The kick now pulls the PMOS gates down, and the bias starts in 3.5 us there.

Zero-current state that was not zero
   bias_start's uic start set only VBP and VBN. ngspice started every other node at 0 V, which put the PMOS reference's gate at 0 V and started the bias by itself, and the supply node rose from 0 V at the first step, which kicked VBP 1.2 V above VDD through its load. The bench now names every node of rld_bias and the supply.

Folding nodes lowered for a standard-threshold M13
   A pfet_01v8 M13 (gm/Id near 20) needs OUT1 near 0.56 V at ss_1v60_m20c, so XA and XB were lowered to 0.17 V. The input devices on INP then split 3.45 to 2.27 uA, because pfet_01v8_lvt at L 0.5 um has strong drain-induced lowering, and the core current fell 20%. Cascodes between M1b, M2b and their diodes fixed the split but gave an operating point with every branch off. M13 stayed pfet_01v8_lvt.

Loop gain rippling on the extracted core
   open_loop broke the loop with 1 GH from OUT to INN and fed AC through 1 F. On the extracted core the loop gain rippled by several dB near crossover and crossed 0 dB up to five times, and the figures moved at random when capacitors under 0.5 fF were dropped, so the matrix was ill-conditioned. Every loop bench now injects through a 0 V source in series between OUT and INN, which gives a smooth response.

Step records disturbed at their ends
   On the extracted core the output moves by about 0.15 mV at the first sample of the next input edge, through the core's input coupling, and a transient's last time point can carry a step of a few tenths of a millivolt. measure/step.py took its final values there and refused quiet segments as still moving. Segments now end one sample before the next edge or the end of the record, and the value before an edge is taken one sample early.

End time on the time-step grid
   mismatch_yield stopped with "timestep too small" at its end time in 8 of 40 seeds, with the end time at 14.5 us on the 2 ns grid. It now ends at 14.61 us.

Dummies in the saturation margin
   The extracted core carries its drawn dummies, whose gate, drain and source share one rail, and the saturation bench read each at minus its VDSAT. The measurement first left out any device with under 1 mV from drain to source and from gate to source, which would also have left out a signal device stuck off on one rail. It now reads the cells' netlist of the run and leaves out only a device whose gate, drain and source are one net (34 on the drawn core, none on the schematic), and counts them on its log.

Narrow fingers in the layout
   The layout draws a unit of 1 um or more as two fingers, so a 2.7 um diode became two 1.35 um fingers. Their narrow-width threshold shift raised VCN by about 50 mV on the extracted core and left xmbp with 14 mV of margin. The schematic's nf now follows the layout's finger count for every device.

Slew step below the input range when hot
   With the input devices at 150/0.5 um and the NFF mirror units at 1/1 um, the follower's error passed 5 mV below 0.51 V at ss_1v60_85c, above the slew step's bottom of 0.45 V, so follower_step failed its move check there. The input devices went to 300/1 um and the mirror units to W/L 1.4, which puts the limit at 0.44 V.

Model fit that refused the fault it should catch
   The model bench's loop fit first refused any fit that missed the loop gain by more than 5 deg. With M14's gates on N4 the two-pole model misses the transistors' loop gain by 4.6 to 9.3 deg, so the fit refused, the bench stopped with an error, and the fault's model_zero row would have had no figure rather than a failing one. The fit now refuses beyond 10 deg, which the clean core misses by a factor of 20 (0.49 deg at most), and also refuses a zero beyond 100 times the crossover, whose sign the loop gain cannot decide.

Divider switch that leaked
   The first power-down switch of rld_vref was a 20/0.15 um pfet_01v8 above the divider. At ff_1v95_85c it leaked about 0.3 uA, and VMID sat at 0.24 V in power-down. The switch is now an nfet_01v8 under the lower resistor, 20/0.5 um, wide enough that its on-resistance moves VMID by only 0.05 mV at tt (an 8/0.5 um device moved it by 0.13 mV).

Power-down current that rang between time points
   With the trapezoidal rule the supply current in power-down alternated by about 60 nA between time points, which swamps a 100 nA row. pd_current integrates with gear, which leaves a spread of 0.08 nA, and takes its window 1.8 to 2.0 ms after PD rises, when the released RLD has fallen far enough (3.5 nA there against 3.1 nA at 4 ms, at tt).

Saturation row that read the power-down inverter
   The saturation row read -799 mV on the on device of rld_cs's inverter, which is a switch and never in saturation. measure/saturation.py now resolves nets through the hierarchy and, given the power-down net, leaves out every MOSFET whose gate sits on PD or on its inverter's output, found by wiring rather than by name.

A net name taken twice
   rld_rfc already had an internal net called PD (the load's source node), which the core's new PD port would have shorted in the drawn cell. The layout names that node PL, and the extracted netlist calls it x1_pd.

LVT and standard-threshold devices side by side
   A pfet_01v8 island beside a pfet_01v8_lvt island needs 0.235 um from its diffusion to LVTN (rule lvtn.3b), which the first placement of the core's switches broke. Those gaps are 1 um now.

Lead-off gates that leaked in power-down
   The lead-off cell's gates were first drawn at L 0.15 um and drew 112 nA in power-down at ff_1v95_85c, most of it in the LOFF output's PMOS and the PDB inverter. Every gate of the cell is at L 0.5 um now, which brought the cell to 0.17 nA.

Divider fault that the drawn cell hid
   vref_switch_never_opens ties the power-down switch's gate to VDD in ip/rld_vref.sp. Once the driver's benches simulated the extracted rld_vref, the schematic no longer reached the simulation, and pd_current read 3.28 nA with the fault planted (tt_1v80_27c), so the fault would have gone uncaught. The patch now makes the same change in layout/rld_vref.py too, and its entry rebuilds the GDS, after which pd_current reads 989 nA against the 100 nA row.

A swapped comparator that no row could see
   Swapping SUM and VMID where rld_driver places rld_loff changes nothing, because the window is symmetric about VMID. The planted fault therefore swaps the inputs of the upper comparator alone, which flags only one side and is caught by loff_open_high.

Loop breaks inside the driver
   A voltage injected at the core's output read a false rise of the loop gain above 3 MHz, because the core's output impedance is close to the load's there. Moved to INN, a voltage injection alone read 8 to 10 deg too much margin (99.4 against 89.5 deg with 60 pF at ff_1v95_m20c), and no crossing at all without Cs, because SUM's own capacitance is small against the core's input. The bench then injected a voltage and a current at INN and combined the two records (Middlebrook's double injection). At three crossings (ss_1v95_m20c, fs_1v80_27c and ss_1v60_m20c_rc_low in ``make crossings``) that break read a margin of 428 to 450 deg: the loop gain peaked near 200 Hz and its phase rose through +180 deg at 76 dB. With VMID held by 1 uF in a scratch copy the peak was gone, so the path that the INN break leaves closed runs through VMID, whose 2.25 MOhm source lets SUM and the core's input move INP a little. inner_loop now breaks the loop at the core's output, where every path passes, with both injections there, and reads 87 to 92 deg with 60 pF at those crossings and at the corners. measure/loop_gain.py refuses a margin past 180 deg, so a break that leaves a path closed can no longer read as a large margin.

Model bench refusing the new network
   The model bench read Cf from the admittance that RLD sees with SUM held and refused it as not first order once Rz and Cs were in. It now fits Cs across Cf and Rz to that admittance over 100 Hz to 100 kHz, from a linear start and Gauss-Newton steps, and refuses a fit worse than 1%.

Bias that started under a held power-down
   With PD following the supply through a 1 ms ramp, the LVT beta multiplier started at 0.4 to 0.5 V of supply, below where the standard-threshold switches on PDB work. VBN reached 0.43 V and the driver drew 3.2 uA above the ramp's displacement current at ff_1v95_85c. The multiplier now takes its supply through a pfet_01v8 whose gate is PD.

Planted fault hidden by the output stage's repair
   With OUT1's LVT pull-up in, the bypassed bias switch read 1204 nA on pd_ramp_current at ff_1v95_85c, inside its 2 uA, so signoff's faults check found the fault uncaught. The started bias was still there, but the whole driver's current no longer showed it once the output stage stayed off. pd_ramp now places the cells as rld_driver does, with the bias on its own supply ammeter, and the row pd_ramp_bias_current holds the bias's own current above its displacement to 100 nA: 0.4 to 26 nA over the corners with the switch, and 183 nA at ff_1v95_85c with it bypassed (``signoff sim signoff/rld_driver.toml pd_ramp --samples 0``, extracted core, on the tree and on a patched copy).

OUT1's pull-up too weak at a low supply
   A pfet_01v8 pulling OUT1 up through PDB let M13's gate lag the supply by 0.1 to 0.15 V while PD followed a supply ramp, and RLD rose to 0.72 V at ff_1v95_85c. The pull-up is now a pfet_01v8_lvt of the same width at L 1 um, which holds RLD under 0.22 V through the ramp at every corner.

Release edge counted as supply current
   pd_ramp's first measurement read 9867 nA at tt, from samples on PD's 5 ns falling edge, which couples microamperes into the supply. The powered-down interval now ends at PD's first step away from the supply.

Planted fault that the row could not see
   The first planted fault tied the new switch's gate to VSS. It read 1458 nA at ff_1v95_85c, about the repaired figure, because a standard-threshold device with its gate on VSS is nearly off by itself at the supply where the bias starts. The planted fault now bypasses the switch, and reads 3202 nA there.

Open-lead model test at 5 kHz
   With Cs in the driver model, the model test of an open lead (0.5 V of mains on the body, which no longer follows RLD) saw LOFF high for only 40% of the time after 500 us at 5 kHz. The test had used 5 kHz to keep the run short, but at that frequency Cs and Rz carry RLD's clipped swing to SUM and pull SUM back inside the window for much of each period, which the earlier model, with SUM divided between R_eq and Rz, did not show. The test now uses 1 kHz over 2.5 ms, where the flag is high for 66% of the time after 500 us.

Model fit on the current that RLD drives
   The driver model reads 0.10 to 0.13 dB less 50 Hz rejection than the transistors at every corner. The model bench fits Cf, Rz and Cs from the admittance at RLD, which includes the poly strings' capacitance to the substrate, so at 50 Hz it overstates the feedback into SUM by 1.3% (7.965 nS into SUM against 8.072 nS at RLD in a scratch .ac at tt_1v80_27c). It was left in place because it is a tenth of model_cm_rejection's 1 dB. A fit to the transadmittance into SUM would remove it.

A clamp on SUM that left the windup
   The first anti-windup considered was a clamp on SUM about VMID, outside the lead-off window. In the scratch loop model it shortened the dry wake-up only from 1105 to 1084 us with a 150 mV clamp, because Cf charges through Rz from the railed RLD whatever SUM does. Opening Cf's path while SUM is outside the comparators' window stops the charge itself (section "Design changes", "Anti-windup").

Offset records that had not settled
   cm_offset first set its fine time step with a pulse source whose corners are breakpoints. A triangle with no flat top set none, the solver stayed at 100 us steps in the measurement window, and the driven body's 50 Hz residue moved by 3% between periods (10.3 against 8.2 mV at ss_1v60_m20c with dry electrodes and +300 mV), so measure/cm_offset.py refused the record. A pulse with 1 us edges gave 0.3 us steps and 119 000 points. The bench now repeats a PWL triangle from the window's start, whose corners every 10 us hold the step to 10 us. Halving it to 5 us left the rejection at 33.247 dB (signoff sim of cm_offset at ss_1v60_m20c, dry, +300 mV, --at window_step=5u).

Buses that were never drawn
   The first drawing of the lead-off flag drew a met2 bus only where a met3 track joined it to another row. A net whose buses all lay in one row got no track, so its contact strips ended in via1 on no met2, which KLayout (m2.4_a) and Magic (met2.5) both flagged. The flag's script now draws every bus before it places the tracks.

Planted faults that missed the drawn cells
   Once rld_loff and rld_freeze had their layout keys, loff_inputs_swapped still patched only ip/rld_loff.sp, which no driver bench simulates any more. On a patched copy loff_open_high read 0.973 at tt_1v80_27c, the same as the unbroken driver (``signoff sim signoff/rld_driver.toml loff_open --corner tt_1v80_27c --samples 0``). Both the flag's and the anti-windup's planted faults now make the same slip in the layout script as in the schematic, and their entries draw the copy's GDS again. With the drawn cells loff_open_high then reads 0.490 at tt_1v80_27c and 0.490 at ff_1v95_85c, and wake_up_dry reads 1100 us, the end of the run, at ss_1v60_85c (980 us at tt).

Two short gates on one island
   The first drawn bias put xinvp and xms4, both 0.42/0.15 um, on one island of the PMOS row. Their gate contact pads were 0.16 um apart, and both DRC decks flagged poly, li and NPC spacing. Each now has an island of its own.

Buses of single-row nets left out
   The bias script first drew met2 only for the buses that run to a met3 track, as the core's wiring loop does. The nets that stay in one row (NU, SP1, the mirror's series nodes) had via1 with no met2 over them, which both decks flagged. Every bus is now drawn.

Wire estimates in the drawn bias
   LVS refused ip/rld_bias.sp while it held its estimated wire capacitors, since an ideal element can't be drawn. They are removed now that the extracted cell carries its own wiring.

Series nodes without their names
   LVS matched the drawn bias, but the extracted netlist named NA1 to NC2, SP1 and SP2 ``net_...``, because each pair of parallel strings can be swapped without changing the circuit. bias_start's initial conditions name these nodes, and ngspice stopped on them. Each node now carries a met1 label with its schematic name.

Resistor joints that started the bias
   bias_start's uic start put the joints between xr1's drawn segments at 0 V, because the schematic has no such node to name. Current flowed into them from VDDB and S at the first step, the record began at 20.9 uA and measure/bias_start.py refused it. bias_start and bias_current now start from the transient's initial operating point with the named nodes held by .ic, which gives every other node a consistent voltage.

Resistor heads that lowered the bias
   Each res_high_po segment brings its own contact head into the model. Drawn as three segments, xr1 lowered the bias current at tt from 1.464 to 1.443 uA and the amplifier's current from 110.97 to 109.24 uA (open_loop, extracted against schematic bias). xr1 is now two segments, which gives 1.453 and 110.10 uA.

A MIM unit left off VMID
   When rld_vref's MIM block moved above the resistor row, its VMID track moved to the block's left, and the met4 strap from the track was drawn only as far as the first column's spine. The second column's two units were left on a net of their own, which lvs reported as an unmatched top plate, and vref_mid read 226 to 302 mV from an operating point that converged only by ngspice's transient fallback. The strap now runs across both spines.

Offset envelope past signoff's time limit
   On the drawn driver each 100 ms record of cm_offset_envelope takes about 1.8 minutes instead of about 1.3, because the extracted cells carry 18 resistor segments for every unit and their wiring. A combination of 17 offsets then ran past the 30 minutes that signoff allows one deck, and the first five combinations stopped after 14 offsets each. The bench now allows 60 minutes (minutes in signoff/characterise/rld_characterise.toml). The envelope was not run again, and its figures stay from the circuits of bf7e4d0 (the characterisation, section "Electrode offset at the dry point").

Crossings that stopped after the first command
   ``make crossings`` stopped after its first command, because that command exits non-zero while rows are missed at the crossings, and make stops at the first failing line of a recipe. Its second command, pd_wake at the dry point, was then run by hand and gave the same wake_up_dry figures as the first, because that row carries its own electrode values. The target now runs the first command alone.
