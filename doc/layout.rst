Layout of the driver
====================

The whole driver is drawn by ``layout/rld_driver.py`` into ``build/gds/rld_driver.gds``. ``make gds`` runs it last, because it reads the six cells' GDS files and places them as instances, so the top cell holds only the straps between them and the driver's port pads. Each cell has a short script of its own placement, which imports from layout/rld_core.py the functions that draw the units and their wiring: MOSFET units in rows with their buses (draw_row, stack_rows), the res_high_po segment and its series chain, the MIM unit, the met3 tracks over the buses (join_tracks), the port pad and the cell writer. Each cell's own notes follow this section.

Floorplan
---------

Every cell has its port pads along its bottom edge, so the driver is two rows of cells facing one routing channel. The upper row (rld_core, rld_vref, rld_freeze) faces down into the channel, and the lower row (rld_cmnet, rld_bias, rld_loff) is mirrored about the x axis so that it faces up. rld_cmnet sits under the core, so SUM and RLD cross the channel almost straight from the network's pads to the core's INN and OUT pads. Neighbouring cells are 3 um apart, more than any well, implant or MIM spacing, and the whole driver's DRC checks the gaps.

.. list-table:: Cells of the drawn driver
   :header-rows: 1
   :widths: 20 14 30 36

   * - Cell
     - Row
     - Size, um
     - Area, um2
   * - rld_core
     - upper
     - 197.3 x 164.4
     - 32427
   * - rld_vref
     - upper
     - 67.0 x 125.8
     - 8426
   * - rld_freeze
     - upper
     - 68.3 x 44.4
     - 3029
   * - rld_cmnet
     - lower
     - 225.5 x 126.0
     - 28416
   * - rld_bias
     - lower
     - 93.8 x 111.0
     - 10404
   * - rld_loff
     - lower
     - 51.6 x 51.4
     - 2649
   * - rld_driver
     -
     - 380.4 x 312.0
     - 118660

The areas are the CELL.area_um2 figures of each configuration's lvs check in the ``.ci/run`` sign-off run of commit 3352451. The cells take 85351 um2, 72% of the driver. The rest is the channel and the ends of the rows, which differ in length by 38 um, because the lower row sets the width and the upper row the height. The driver comes to 0.119 mm2 against the 0.12 mm2 aimed for.

.. figure:: plots/rld_driver_layout.png

   The drawn driver, from build/gds/rld_driver.gds (``make gds``), with its main layers. The core is at the upper left, rld_vref and rld_freeze to its right, and rld_cmnet, rld_bias and rld_loff below the channel, from left to right. Layout.

Channel
-------

Each of the 12 nets between the cells has one horizontal met2 track in the channel, 2 um wide for VDD and VSS and 0.8 um for the others, 0.6 um apart. Every pad reaches its track by a met3 drop as wide as the pad, with via2 where the drop crosses the track. The drops of both rows are on met3, so an upper drop and a lower drop at the same x must end on tracks in the right order: the upper drop's track must lie above the lower drop's. The script collects these constraints from the pads and orders the tracks to meet all of them, and it stops with an error where they form a cycle, which would call for moving a cell. Where the constraints leave a choice, the logic nets go to the top of the channel and the high-impedance nets SUM, VMID and CF away from them. The order from the top is LOFF, PD, VDD, VBP, VBN, SUM, VSS, VMID, CF, RLD, ELA, ERA. In the first placement, with the wider rld_vref drawn first, the anti-windup's SUM pad faced the flag's LOFF pad across the channel, which forced LOFF onto the track just below SUM. The narrower rld_vref moved the anti-windup to the left, and LOFF now takes the top track, five tracks from SUM.

Ports and LEF
-------------

The eight ports of rld_driver leave at the left edge. Each is a 2 um pad of met1, met2 and met3 at the left end of its track, labelled on met1 in the top cell. ELA and ERA are the two lowest tracks, next to rld_cmnet's ELA and ERA pads at the left end of the lower row.

``make lef`` writes build/lef/rld_driver.lef with Magic (layout/lef.tcl): it reads the GDS, turns every label of the top cell into a port and writes the LEF with ``-hide``, so the macro is CLASS BLOCK with one PIN for each port on met1 and met2 at the left edge and one OBS a layer over the whole cell. Nothing is drawn on met5, so a chip's router can cross the driver on met5. met4 carries only the MIM top plates' wiring inside rld_core, rld_vref and rld_cmnet.

Sign-off
--------

signoff/rld_driver_drawn.toml lists the level above alone, so its DRC, LVS and extraction take in every strap of the channel, and its schematic is ip/rld_driver.sp with the six cells' netlists. Its one row, drawn_cm_rejection, runs cm_loop on that flat extraction at tt_1v80_27c and the two extreme corners and holds the 50 Hz rejection at 30 dB. In the sign-off run of 3352451 it reads 34.71, 33.07 and 36.56 dB (extracted). In a scratch copy whose straps took the core's INP to SUM and INN to VMID, lvs failed and the row read -0.01 dB at every corner (``signoff run signoff/rld_driver_drawn.toml --only lvs,spec``). Every leaf keeps its own configuration with its own row, and signoff/rld_driver.toml simulates the six extracted leaves in every bench. It does not see the channel's wiring, which only the drawn driver's row does.

Layout of the amplifier core
============================

rld_core, both amplifier stages, is drawn by ``layout/rld_core.py`` with klayout.db into ``build/gds/rld_core.gds`` (``make gds``). The script draws flat into one top cell named rld_core, straight from the PDK's layers. Every size and count comes from the device table at its top, which mirrors ip/rld_rfc.sp and ip/rld_cs.sp, so a new set of sizes is drawn by editing that table and running ``make gds`` again. The layout picks its own finger count: LVS compares the total W and L of merged parallel devices, so nf in the schematic is free to differ.

Floorplan
---------

Every transistor is built from units of two fingers that share a drain, or one finger where W is under 1 um. Units with the same source and finger width share diffusion, so a row of them is one island of alternating source and drain strips. Units are placed in rows, every row centred on one vertical axis, and the rows are stacked from the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Row
     - Well
     - Contents
   * - bias_n
     - substrate
     - M5, M6 and the NMOS cascode bias devices xmbn, xmcn2 and xmcn1, then the power-down inverter's nfet and the switch that pulls NFF to VSS.
   * - mirrorB, mirrorA
     - substrate
     - The NMOS mirror array of the first stage and the IFPC tail M14, M3N, M3 and M14 of the 1.4/1 um unit and M4N and M4 of the 2.8/2 um unit, with a dummy at each end.
   * - quad0, quad1
     - TAIL
     - The input cross-quad, with a dummy at each end of each row.
   * - tail
     - VDD
     - The tail M0 (11 units between dummies), xmbp and xmcp1.
   * - load
     - VDD
     - M7 and M8 interdigitated ABBA between dummies, then M9 and M10 side by side. If the load and tail devices ever fit in the length of the output row, they share one row.
   * - output
     - VDD
     - M13 (8 units of 2 x 10/0.7 um) between two dummies, then the switch that pulls OUT1 to VDD, a pfet_01v8_lvt under LVTN beside M13's last dummy, and the power-down inverter's pfet_01v8 on an island of its own, 1 um from the LVTN edge.

Each row has a tap stripe above and one below, so that every p-diffusion lies within the 15 um of an n-tap that Magic's LU.3 rule allows. The taps of the two quad rows tie their own n-well to TAIL. The PMOS rows above them share one n-well on VDD, and the substrate taps are on VSS.

The order of the rows is chosen for the first stage. Its four high-impedance nets NFF, XA, XB and N4 join the quad, the mirror array and the cascodes M5 and M6 in bias_n, so these five rows are stacked together. The PMOS rows of the second stage go on top, with the tail row next to the quad. Every PMOS is pfet_01v8_lvt, with LVTN over each island.

Matching
--------

The input devices are split into 8 units each (16 fingers of 18.75/1 um, 300 um in all). The first quad row repeats xm1a, xm2a, xm1b, xm2b, and the second row is the first reversed. Each unit then has its mirror image through the centre of the quad, so all four devices share one centroid, and every INP unit sits over an INN unit. The unit count of each device is rounded up to an even number for this.

The mirror array has an odd number of slots in each of its two rows. M3N takes the centre of the upper row and M4N the centre of the lower row, so the two diodes lie on the array's axis, one above the other. The K units of M3 sit next to M3N, and those of M4 next to M4N. M14 fills every free slot of M3N's row (18 units) and 15 slots of the lower row, and the three slots left over become dummies. They were chosen by search among the lower row's free slots, and sit at slots 0, 12 and 17 of that row, which puts M14's centroid along the rows 33 nm from M3N's axis (0.81 um before, with the spares in the outermost slots). Across the rows it sits 15/33 of a row pitch below M3N. It can't sit on M3N's row, because 33 units need both rows and M3N is a single unit in one of them.

Cc is an array of eight 32 um MIM units beside the second stage, on one met3 bottom plate (OUT). The top plates (OUT1) are reached through a column of via3 down the middle of each capm and joined by a met4 spine in each column. We use a spine instead of a full met4 plate because Magic counts met4 over met3 as wiring capacitance in addition to the MIM's own, although the capm plate shields it. A full plate added 584 fF from OUT1 to OUT and gave a crossover of 1.486 MHz at tt, against 1.524 MHz with the spines, which add 105 fF.

Wiring
------

Gate buses run on met2 below each row and drain and source buses on met2 above it, one bus a net. Each contact strip rises on met1 to the bus of its own net, and each gate bar's contact drops on met1 to its gate bus. A bus spans only the contacts on it, from the first to the last.

NFF, XA, XB and N4 each have a met3 strap of 0.4 um over the array, and a bus of theirs is lengthened only where it must reach the strap. The four straps are spread evenly over the width of the quad, about 7.7 um apart, in the order NFF, XA, XB, N4 from the left, and each runs only from the lowest to the highest bus of its net. Their buses are 0.3 um wide instead of 0.5 um. Every other net has a met3 track right of the rows, and its buses run right to that track. The tracks of OUT1 and OUT are the last two, next to the capacitor array. The seven ports (VDD VSS INP INN OUT VBP VBN) are labelled on met1 pads under the bottom ends of their tracks. Dummies have gate, drain and source on the rail of their row (TAIL in the quad, VDD or VSS elsewhere), and LVS drops them.

Results
-------

From ``signoff run signoff/rld_core.toml -j 2`` on the extracted layout, with capacitance only:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Result
     - Note
   * - DRC, KLayout and Magic
     - no violation
     - Antenna and density rules are not run.
   * - LVS, netgen
     - 78 devices and 8 ports match
     -
   * - Extraction
     - 2406 fF of wiring
     -
   * - Area (rld_core.area_um2)
     - 32427 um2
     - 197.3 x 164.4 um
   * - DC open-loop gain, 120 pF
     - 102.1 dB at tt, 97.9 dB at ss_1v60_m20c, 96.1 dB at ff_1v95_85c
     -
   * - Crossed input finger fault
     - caught by LVS
     -

The open-loop bench (benches/core_open_loop.sp) also prints the crossover and phase margin. Run one corner at a time with ``signoff sim signoff/rld_core.toml core_open_loop --corner CORNER --samples 0``, and with ``--schematic`` for the schematic, these give:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner, 120 pF
     - Gain, dB
     - Crossover, MHz
     - Phase margin, deg
   * - tt_1v80_27c, schematic
     - 102.1
     - 1.201
     - 71.0
   * - tt_1v80_27c, extracted
     - 102.1
     - 1.191
     - 68.4
   * - ss_1v60_m20c, schematic
     - 98.0
     - 0.901
     - 75.7
   * - ss_1v60_m20c, extracted
     - 97.9
     - 0.890
     - 73.4
   * - ff_1v95_85c, schematic
     - 96.2
     - 1.544
     - 65.6
   * - ff_1v95_85c, extracted
     - 96.1
     - 1.533
     - 62.7

The schematic here has no wire estimates, since they were removed once the core was drawn.

The binding figure is the phase margin at ff_1v95_85c with 150 pF. The driver's open-loop rows simulate the extracted core, and ``signoff sim signoff/rld_driver.toml open_loop --corner CORNER --samples 0 -j 2`` gives:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Phase margin at 150 pF, deg
     - Crossover at 120 pF, MHz
   * - tt_1v80_27c, schematic
     - 65.7
     - 1.201
   * - tt_1v80_27c, extracted
     - 63.3
     - 1.191
   * - ff_1v95_85c, schematic
     - 60.4
     - 1.544
   * - ff_1v95_85c, extracted
     - 57.8
     - 1.533

Wiring capacitance
------------------

The floorplan was set while the core still had 150/0.5 um input devices and 12 pF of Cc, and the figures of this section come from that version. The wiring capacitance of the first-stage nets, summed from ``build/extracted/rld_core.spice`` as written by ``signoff extract signoff/rld_core.toml rld_core``, is:

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Net
     - Total, fF
     - Largest parts, fF
   * - NFF
     - 86
     - VSS 42, TAIL 20, N4 6, INP 6, XB 5, OUT 4
   * - XA
     - 48
     - TAIL 23, INP 7, XB 6, VSS 4, OUT1 2, OUT 1
   * - XB
     - 50
     - TAIL 20, INN 7, XA 6, NFF 5, VSS 4, D 3, OUT1 1, OUT 1
   * - N4
     - 49
     - TAIL 24, VSS 8, INN 6, NFF 6

Before this floorplan, the quad rows sat at the top of the stack and every bus ran the full length of its row to a track right of the rows. The same nets then had 147, 120, 128 and 109 fF, and the phase margin at ff_1v95_85c with 150 pF was 51.8 deg.

Most of what remains is inside the rows. The NFF gate buses must reach all 33 M14 units, so they run the full length of both mirror rows over the substrate. In the quad, each drain strip runs between two TAIL source strips and every bus of the quad rows lies over the TAIL n-well.

To see what is left to gain, we deleted groups of extracted capacitors from a copy of the ff_1v95_85c deck with 150 pF and ran it again with plain ngspice. With every wiring capacitor removed, the phase margin is 55.6 deg, about the schematic's. Removing only the wiring of NFF, XA, XB and N4 gives 54.9 deg, against 53.6 deg with it. NFF alone is worth 0.7 deg, and TAIL, with all its wiring, 0.7 deg.

Two further changes were tried and not kept. Gaps of 1 um beside the first-stage buses, instead of 0.3 um, gained 0.08 deg for 12.6 um of height. Drawing the 1/1 um mirror units as one finger instead of two halved the mirror rows and took NFF down to 69 fF, but gained only 0.11 deg, and single-finger units alternate in orientation along the row.

Layout of the lead-off flag
===========================

rld_loff is drawn by ``layout/rld_loff.py`` into ``build/gds/rld_loff.gds``. It builds its units directly from ip/rld_loff.sp and places them with the core's unit, row and tap functions (``core.Unit``, ``core.Row``, ``core.draw_row``), so the devices, contacts, buses and taps are drawn exactly as in the core. The schematic's wire estimates (cw_ou, cw_ol and cw_nb) were removed once the cell was drawn, as they were from the core, because LVS would otherwise look for three capacitors that the layout does not have.

Floorplan
---------

Four rows are stacked from the bottom up, every row centred on the cell's vertical axis. The upper comparator takes the left half of each row and the lower comparator the right half, drawn as its mirror image about the axis.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Row
     - Well
     - Contents
   * - input
     - substrate
     - Both input pairs, eight 8/1 um units of two 4/1 um fingers on each side, with a dummy at each end.
   * - bias
     - substrate
     - The 2/8 um tails and output pull-downs off NB, the hysteresis switches at the two ends, and the power-down control and the NOR's NMOS in the middle.
   * - load
     - VDD
     - The 2/8 um LVT loads, with a dummy at each end of the row.
   * - logic
     - VDD
     - The standard-threshold PMOS: power-down holds, output stages, NOR, output inverter and the PDB inverter.

Every net that appears in more than one row has one 0.6 um met3 track running over the rows, placed near the middle of its buses, and each of its met2 buses is stretched to reach that track. A bus spans only its own contacts and the stretch to its track, so two nets whose buses do not overlap share one bus line, which took the cell from 74.6 to 51.4 um in height. For this, ``core.draw_row`` takes an optional map from each bus to its line. Without the map each net has a line of its own as before, and ``build/gds/rld_core.gds`` drawn with the changed function has no difference from the previous one on any layer (XOR in klayout.db), with ``signoff run signoff/rld_core.toml -j 2`` still ending SIGNOFF PASS.

The seven port pads sit along the bottom edge, 1 x 1 um (2 um wide for VDD and VSS) on met1, met2 and met3, each under the bottom end of its own met3 track and at least 3 um from the next. Nothing of the cell lies below them, and met4 and met5 are not used. In the cell's own coordinates (um, pad centres, all at y = -1.5):

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - x
     - Pad
   * - VMID
     - -25.30
     - 1 x 1 um
   * - VBN
     - -17.27
     - 1 x 1 um
   * - VSS
     - -8.54
     - 2 x 1 um
   * - VDD
     - 0.50
     - 2 x 1 um
   * - PD
     - 8.83
     - 1 x 1 um
   * - LOFF
     - 16.87
     - 1 x 1 um
   * - SUM
     - 24.90
     - 1 x 1 um

Matching
--------

Each comparator's input row reads dummy, VMID, VMID, SUM, hysteresis, VMID, VMID, dummy for the upper comparator. The weak-side unit and its switched hysteresis unit sit in the middle with two reference units on each side, so the four reference units and the pair on the weak side share one centroid, and the weak unit alone sits half a unit from it. The lower comparator is the same pattern mirrored, with SUM on the four reference units and VMID on the weak side. All units of one comparator share one diffusion through their tail strips, and the dummies have every terminal on the tail. The diode and mirror of each PMOS load sit side by side on one island with a shared VDD strip, and the two pairs mirror each other about the axis.

Results
-------

From ``signoff run signoff/rld_loff.toml -j 2`` on the extracted cell (Magic, capacitance only), with rld_bias as a schematic and VMID from an ideal source at VDD/2:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS, netgen
     - 44 devices and 7 ports match
   * - Extraction
     - 400 fF of wiring
   * - Area (rld_loff.area_um2)
     - 2649 um2, 51.6 x 51.4 um
   * - loff_cell_window, smaller rising trip point (25 to 100 mV)
     - 55.9 mV at tt_1v80_27c, 49.0 mV at ss_1v60_m20c, 65.1 mV at ff_1v95_85c
   * - Scratch copy with both hysteresis switches' gates on VDD, in the schematic and the layout
     - LOFF rises 29.8 mV above VMID at tt and chatters at the lower trip point, so measure/loff_thresholds.py refuses the record and the row fails at every corner

Layout of the anti-windup
=========================

rld_freeze is drawn by ``layout/rld_freeze.py`` with the same functions, and its rows, tracks and pads are placed by the flag's script. Its wire estimates were removed from ip/rld_freeze.sp for the same reason.

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Row
     - Well
     - Contents
   * - input
     - substrate
     - Both input groups, each of four 2/1 um reference units and one 1/2 um weak unit with a dummy at each end, and between them Cf's switch (4/0.5 um) and the small NMOS of the power-down control and the NOR.
   * - bias
     - substrate
     - The four 2/16 um tails and pull-downs off NB, in one row that sets the cell's width.
   * - load
     - VDD
     - The 2/8 um LVT loads in the middle with a dummy at each end, and each comparator's standard-threshold PMOS at its own end of the row.

The cell is 68.3 x 44.4 um. Pad centres in the cell's own coordinates, all at y = -1.5 um: PD at -33.66, CF at -22.84, VMID at -12.02, SUM at -1.20, VDD at 10.32, VSS at 22.14 and VBN at 33.26 um. VDD and VSS are 2 um wide and the others 1 um.

Matching
--------

Each input group reads dummy, reference, reference, weak unit, reference, reference, dummy. The weak unit is narrower than the reference units, so it sits on a diffusion of its own in the middle, and the two reference units on each side share their drain strip. The four reference units and the weak unit therefore share one centroid. The lower comparator mirrors the upper one about the cell's axis, as do the two PMOS load pairs, each a diode and mirror side by side on one VDD strip.

Results
-------

From ``signoff run signoff/rld_freeze.toml -j 2`` on the extracted cell, with rld_bias as a schematic and VMID from an ideal source at VDD/2:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS, netgen
     - 37 devices and 7 ports match
   * - Extraction
     - 384 fF of wiring
   * - Area (rld_freeze.area_um2)
     - 3029 um2, 68.3 x 44.4 um
   * - freeze_open, SUM's offset from VMID where Cf's switch opens, above and below (80 to 130 mV)
     - 105.5 and 105.5 mV at tt_1v80_27c, 99.4 and 99.0 mV at ss_1v60_m20c, 112.5 and 112.5 mV at ff_1v95_85c
   * - Scratch copy with each weak unit at 2/1 um, the flag's 4:1 ratio, in the schematic and the layout
     - 51.5 to 66.5 mV, so the row fails at every corner
   * - Scratch copy with each weak unit at 1/1 um, a ratio of 8:1
     - 86.0 to 93.0 mV, inside the row's limits
   * - Scratch copy of the planted fault, the switch's gate on VDD
     - the switch never opens, measure/freeze_threshold.py refuses the record and the row fails

The bench (benches/freeze_cell.sp) sweeps SUM over 300 mV each side of VMID with CF held 10 mV below it, and measure/freeze_threshold.py takes the offset where the switch's conductance falls below 1% of its value at VMID (217 uS at tt, 41 uS at ss_1v60_m20c). Beyond that point the conductance drops to the junctions' leakage within the next 20 mV step of the sweep.

Layout of the bias
==================

rld_bias, the beta multiplier with its start-up and power-down devices, is drawn by ``layout/rld_bias.py`` into ``build/gds/rld_bias.gds`` (``make gds``). The script builds its own units from ip/rld_bias.sp and draws them with the core script's row, island, tap and resistor functions, so it holds only the placement and the wiring. The cell is 93.8 x 111.0 um (10404 um2, rld_bias.area_um2).

Floorplan
---------

Five rows are stacked from the bottom up, each centred on one vertical axis, with a tap stripe above and below:

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Row
     - Well
     - Contents
   * - mirror
     - substrate
     - The NMOS mirror strings between two dummies, then xms3, xms1, xpdn, xpdns and the inverter's nfet.
   * - pmos
     - VDD
     - xpd's two strings between two dummies, then the supply switch xsw, xpdg and xpdp, the inverter's pfet and the start-up pull-up xms4 and xms2 (0.42/20 um).
   * - pair0 to pair2
     - VDD
     - The reference pair, xpa and xpb_1 to xpb_4, with a dummy at each end of each row.

The three pair rows and the PMOS row share one n-well on VDD, and the substrate taps are on VSS. xr1 hangs from the top pair row on the substrate left of the n-well, as two straight res_high_po segments of 63 um joined in met1 at the bottom. Their upper heads sit on that row's S and VDDB buses.

Wiring follows the core: gate buses on met2 below each row, drain and source buses on met2 above it, and a met3 track right of the rows for every net that leaves its row. The five ports have pads at the bottom edge under their tracks, 3 um apart, with the other tracks in the gaps between them:

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Port
     - Pad centre x, um
     - Pad, um
     - Layers
   * - VSS
     - 39.045
     - 2.0 x 1.2
     - met1, met2, met3
   * - VDD
     - 44.045
     - 2.0 x 1.2
     - met1, met2, met3
   * - VBN
     - 48.545
     - 1.0 x 1.2
     - met1, met2, met3
   * - VBP
     - 52.545
     - 1.0 x 1.2
     - met1, met2, met3
   * - PD
     - 56.545
     - 1.0 x 1.2
     - met1, met2, met3

Every pad runs from y = -3.0 to -1.8 um, the bottom of the cell, whose box is (-36.725, -3.0) to (57.045, 107.955) um in its own coordinates. Nothing is drawn on met4 or met5.

Matching
--------

Each nf=10 device of the reference pair is split into five units of two 10.9/2 um fingers, 25 units in all, which sit on three rows:

.. code-block:: text

   pair2    B B B A B B A B
   pair1   B B B B A B B B B
   pair0    B A B B A B B B

A is xpa and B is xpb. pair2 is pair0 reversed and pair1 is symmetric, so both devices share the array's centroid in both directions. Units of xpb that meet share their S strip. The NMOS mirror strings (two 2/4 um units in series, two strings a device) run in the order xna, xnb, xnc, xnc, xnb, xna, so all three devices share the row's centre. Each pair of strings shares one VSS strip. xpd's two strings sit beside them in the PMOS row and keep the 10 um finger of the core's tail units, which copy VBP. The series nodes of the strings (NA1 to NC2, SP1 and SP2) come in pairs that LVS can't tell apart, so each carries a met1 label with its schematic name.

Drawing it
----------

DRC needed the two 0.15 um gates (xinvp and xms4) on islands of their own, because their contact pads closed to 0.16 um on one island, and a met2 bus for every net, the single-row nets included. LVS needed the wire estimates taken out of ip/rld_bias.sp, since an ideal capacitor can't be drawn. The design notes have both under "Design failures".

The model gives each res_high_po segment its own contact head and 0.25 um of extra body, so every joint adds about 1 um of body to xr1. Three segments of 42 um lowered the bias current by 1.5% against the schematic at tt, and two segments by 0.7%. A single segment would be taller than the cell.

Results
-------

From ``signoff run signoff/rld_bias.toml -j 2`` on the extracted cell (Magic, capacitance only), whose verdict is SIGNOFF PASS:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Result
     - Note
   * - DRC, KLayout and Magic
     - no violation
     - Antenna and density rules are not run.
   * - LVS, netgen
     - 33 devices and 5 ports match
     -
   * - Extraction
     - 1096 fF of wiring
     -
   * - Area (rld_bias.area_um2)
     - 10404 um2
     - 93.8 x 111.0 um
   * - Start-up kick on VSS fault
     - caught by bias_current
     - 0.27 nA at tt_1v80_27c, 0.05 nA at ss_1v60_m20c

The row bias_current is the bias's own supply current, averaged from 50 to 60 us of a transient that starts the cell from its zero-current state with the supply up, as bias_start does. Its limits are 0.2 uA, the least current of a running bias in bias_start, and 4 uA, the share of the design point's 5 uA budget for the bias that the core's two cascode bias branches leave. The schematic figures come from ``signoff sim signoff/rld_bias.toml bias_current --corner CORNER --samples 0 --schematic``:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Extracted, uA
     - Schematic, uA
   * - tt_1v80_27c
     - 1.453
     - 1.464
   * - ss_1v60_m20c
     - 1.116
     - 1.125
   * - ff_1v95_85c
     - 1.994
     - 2.007

Every bench of signoff/rld_driver.toml now simulates the extracted bias beside the extracted core. The figures below come from ``signoff sim signoff/rld_driver.toml BENCH --corner CORNER --samples 0 -j 2``, once on this tree and once on its parent, where the bias is the schematic with its wire estimates and the core is extracted. No row crosses its limit:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Corner
     - Extracted bias
     - Schematic bias
   * - bias_start, start_us
     - tt_1v80_27c
     - 2.54
     - 2.47
   * - bias_start, start_us
     - ss_1v60_m20c
     - 4.26
     - 4.08
   * - open_loop, amplifier and bias current, uA
     - tt_1v80_27c
     - 110.10
     - 110.97
   * - open_loop, crossover at 120 pF, MHz
     - tt_1v80_27c
     - 1.191
     - 1.199
   * - open_loop, crossover at 120 pF, MHz
     - ss_1v60_m20c
     - 0.900
     - 0.907
   * - open_loop, phase margin at 150 pF, deg
     - ff_1v95_85c
     - 57.77
     - 57.72
   * - follower_step, settle_ns
     - ss_1v60_m20c
     - 831.4
     - 825.0
   * - input_range, headroom_mv
     - ss_1v60_m20c
     - 161.8
     - 161.4
   * - saturation, saturation_margin_mv
     - ss_1v60_m20c
     - 51.78
     - 51.78
   * - cm_loop, supply current, uA
     - tt_1v80_27c
     - 112.89
     - 113.76
   * - cm_loop, rejection_db
     - ss_1v60_85c
     - 32.81
     - 32.81
   * - pd_current, idd_pd_na
     - tt_1v80_27c
     - 3.34
     - 3.28
   * - pd_ramp, idd_bias_ramp_na
     - ff_1v95_85c
     - 27.5
     - 25.9
   * - loff_thresholds, loff comparator current, uA
     - tt_1v80_27c
     - 0.870
     - 0.877
   * - pd_wake, dry, start_us
     - ss_1v60_85c
     - 841.5
     - 842.1
   * - startup, dry, start_us
     - ss_1v60_85c
     - 919.0
     - 921.9
   * - model, settle_error_pct
     - ss_1v60_m20c
     - 15.1
     - 15.0

The currents fall by 0.7 to 0.8% with the resistor's extra head, which moves the crossover by the same share and eases the supply current. bias_start is 0.1 to 0.2 us slower with the cell's 1.1 pF of wiring. On this tree bias_start and bias_current start from an initial operating point that holds the named nodes, not from uic (design notes, "Resistor joints that started the bias"). On the schematic that change moved bias_start from 2.4554 to 2.4575 us at tt_1v80_27c and from 4.0603 to 4.0570 us at ss_1v60_m20c.

The planted faults of the bias (the kick that never fires and the bypassed power-down switch) now make their slip in layout/rld_bias.py as well as in the schematic, since the benches no longer simulate the schematic. In scratch copies both still pass LVS, and they read 200 us on bias_start at tt_1v80_27c and ss_1v60_m20c and 183 nA on pd_ramp_bias_current at ff_1v95_85c.

Layout of the mid-rail reference
================================

rld_vref is drawn by ``layout/rld_vref.py`` into ``build/gds/rld_vref.gds`` (``make gds``) from ip/rld_vref.sp. It uses the unit devices of ``layout/rld_core.py``: the res_high_po segment, the MIM unit and the MOSFET rows.

Floorplan
---------

The lower part of the cell holds, from left to right, the VMID track, the resistor row, the met3 tracks of BOT and PDB, the two transistor rows, and the tracks of the three other ports. The four 30 x 30 um MIM units sit above the resistor row, two by two on one met3 plate (VSS), which covers the whole width of the lower part. The NMOS row carries the power-down switch (two units of two 5/0.5 um fingers, 20 um in all) and the inverter's nfet, and the PMOS row above it carries the inverter's pfet in an n-well on VDD. Each row has its own tap stripes, as in the core.

Every 900 um resistor is 18 straight segments of 50 um (w 0.35 um) in series, joined head to head on met1 in turn at the bottom and at the top. The row holds, from the left, two dummy segments, the filter's two units (36 segments), two dummies, the divider and two more dummies. The divider is placed T B B T: the upper unit is split into two halves of nine segments on either side of the lower unit, so the two halves of the divider share one centroid, and their link runs on met2 over the lower unit. A dummy has both heads joined by met1 over its body and tied to the VSS tap under the row, so LVS drops it. The ends of the strings drop on met1 to four met2 lines under the row (VDD, BOT, DIV and VMID), which run out to their tracks. A substrate tap stripe under the row is joined to the VSS track, and the VSS track rises past the transistor rows into the MIM plate.

The plate starts at the top edge of the resistors' RPM, so no resistor lies under it. The VMID track runs up the cell's left edge, 0.5 um from the plate and 1.5 um from the nearest capm, and a met4 strap across the lower MIM row joins it to the spine of each column. Drawing the plate over the resistor row would save about 30 um of the cell's height, but not any of the driver's area, so it was not done.

The cell is 67.0 x 125.8 um (8426 um2), with its box from (-52.475, -4.5) to (14.505, 121.3) um in its own coordinates. Its port pads (met1, met2 and met3, labelled on met1, 1 um tall, with their bottom edge on the cell's least y of -4.5 um) are:

.. list-table::
   :header-rows: 1

   * - Port
     - x, um
     - Width, um
   * - VMID
     - -51.975
     - 1.0
   * - VSS
     - 4.505
     - 2.0
   * - VDD
     - 9.505
     - 2.0
   * - PD
     - 14.005
     - 1.0

Results
-------

The first drawing passed DRC (KLayout and Magic) and LVS at its first run. The redrawn cell failed LVS once, with one column of MIM units left off VMID (design notes, "A MIM unit left off VMID"). The segment draws its heads as the kit's res_high_po_0p35 does: a slotted 0.19 x 2.0 um licon at each end, POLYRES (66/13) over the body alone, and RPM, PSDM and NPC drawn once over the whole row, because segments at a pitch of 0.56 um (0.21 um of poly between them) would leave PSDM and NPC gaps narrower than their spacing rules. LVS reads each segment as a res_high_po of l 50 um and merges the series segments back into the schematic's units.

From ``signoff run signoff/rld_vref.toml -j 2`` on the extracted cell, with capacitance only:

.. list-table::
   :header-rows: 1

   * - Check or row
     - Result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS, netgen
     - match, with 6 dummy segments dropped
   * - Wiring capacitance (rld_vref.wiring_fF)
     - 150 fF
   * - Area (rld_vref.area_um2)
     - 8426 um2
   * - vmid_error, VMID from VDD/2 (vref_mid)
     - 0.050 mV at tt_1v80_27c, 0.039 mV at ss_1v60_m20c, 0.066 mV at ff_1v95_85c

The first drawing had the MIM block beside the resistor row, in a cell of 131.6 x 67.2 um with 141 fF of wiring, and gave the same vmid_error to within 1e-8 mV at each corner. The row is a DC figure, and the new floorplan moved only the capacitors and VMID's track. The same bench on the schematic reads 0.051 mV at tt_1v80_27c (``signoff sim signoff/rld_vref.toml vref_mid --corner tt_1v80_27c --schematic``). Almost all of it is the switch's on-resistance under the lower unit. The row's limit of 1 mV is VMID's share of the 5 mV that cm_regulation allows the body, beside the amplifier's own nominal 1.2 mV. With the lower unit shortened to 850 um in a scratch copy of the schematic, the row read 25.6 mV and failed.

The cell sits in the driver's upper row between the core and the anti-windup. With the MIM block beside the resistor row that row was the wider one, and ``layout/rld_driver.py`` drew the driver at 406.7 x 312.0 um (0.1269 mm2). With the block above the row the upper row is 338.6 um long, the lower row (rld_cmnet, rld_bias, rld_loff) now sets the width, and the driver comes to 380.4 x 312.0 um (0.1187 mm2). The height is unchanged, because the core is still the tallest cell of the upper row. ``signoff run signoff/rld_driver_drawn.toml -j 2 --only drc,lvs,pex,lef`` passes on the new driver, with 5411 fF of wiring against 5421 fF before.

The driver benches that depend on VMID's filter hardly moved. From ``signoff sim signoff/rld_driver.toml BENCH --corner CORNER --samples 0 -j 2``, on this tree and on its parent, with every cell extracted:

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Corner
     - MIM block above
     - MIM block beside
   * - cm_loop, rejection_db
     - tt_1v80_27c
     - 34.704
     - 34.704
   * - cm_loop, error_mv
     - tt_1v80_27c
     - 0.761
     - 0.763
   * - startup, start_us
     - tt_1v80_27c
     - 300.94
     - 300.96
   * - startup, start_us, dry 1 MOhm and 400 pF
     - tt_1v80_27c
     - 833.46
     - 833.28
   * - startup, start_us, dry 1 MOhm and 400 pF
     - ss_1v60_85c
     - 927.81
     - 925.29

Layout of the common-mode network
=================================

rld_cmnet is drawn by ``layout/rld_cmnet.py`` into ``build/gds/rld_cmnet.gds`` from ip/rld_cmnet.sp, with the same resistor segment and MIM unit.

Floorplan
---------

The resistors form one row of 386 segments of 50 um at the bottom of the cell, and the fourteen MIM units form two rows of seven above it. The row holds, from the left, two dummy segments, the two averaging strings, four dummies, Rz (198 segments in one meander) and two dummies. The strings are interleaved unit by unit, A1 B1 A2 B2 ... A5 B5, so that a gradient along the row moves both strings alike, and the end dummies give A1 and B5 the same neighbours as the inner units. Each A unit starts and ends at the bottom of the row and each B unit at the top, so the links from one unit of a string to the next run on met2 along the bottom for ELA's string and along the top for ERA's, each over the other string's unit. ELA and ERA drop on met3 from the first unit of their string to their pads, and both strings end on SUM's met3 drop over the middle dummies.

Cs takes the middle two units of the lower MIM row, and Cf the other twelve. Cs's met3 plate (RLD) sits in a notch of Cf's plate (ZERO), so that Rz's left end rises straight into Cs's plate and its right end straight into Cf's. Cs's top plate (SUM) comes down on met4 to SUM's drop, a few um from the ends of both strings, and Cf's top plate (CF) is joined by a met4 strap along the upper MIM row to a met3 track at the cell's right edge. The resistor bodies take the substrate as their third terminal, so a VSS tap stripe runs under the whole row, and every dummy is tied to it.

The cell is 225.5 x 126.0 um (28416 um2). Its port pads, in the cell's own coordinates (1 um tall, bottom edge on the cell's least y of -7.0 um), are:

.. list-table::
   :header-rows: 1

   * - Port
     - x, um
     - Width, um
   * - ELA
     - 1.295
     - 1.0
   * - ERA
     - 11.375
     - 1.0
   * - SUM
     - 102.375
     - 1.0
   * - RLD
     - 107.535
     - 1.0
   * - VSS
     - 213.950
     - 2.0
   * - CF
     - 223.900
     - 1.0

Matching of the averaging strings
---------------------------------

A mismatch ε = (R_A - R_B)/R between the two strings turns the differential ECG signal v_d into a common mode of v_d ε/4 at SUM, which the loop then drives into the body. The kit's res_high_po model varies each device's sheet resistance with a sigma of 2.06% / sqrt(w l) (w and l in um, its mismatch term sw_mm_sky130_fd_pr__res_high_po) and each contact head's resistance, about 685 Ohm, with 6.3% / sqrt(w + 0.156 um) (sw_mm_sky130_fd_pr__res_generic_po_head). A 50 um segment then has a body sigma of 0.49%, and a string of 90 segments, 4.27 MOhm, a sigma of 0.053% (2.19 kOhm from the bodies and 0.58 kOhm from the heads). The ratio of the two strings has a sigma of 0.075%, so the conversion v_d ε/4 has a sigma of 1.9e-4 (-75 dB), or 0.19 uV of common mode for 1 mV of ECG. Five undivided 900 um units give the same figure, because the body's term goes with the area.

Results
-------

The cell passed DRC (KLayout and Magic) and LVS at the first run. LVS merges the 90 segments of each string and the 198 of Rz into one resistor each and compares their total length, 4500 and 9900 um, with the schematic's series units.

From ``signoff run signoff/rld_cmnet.toml -j 2`` on the extracted cell, with capacitance only:

.. list-table::
   :header-rows: 1

   * - Check or row
     - Result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS, netgen
     - match, with 8 dummy segments dropped
   * - Wiring capacitance (rld_cmnet.wiring_fF)
     - 714 fF
   * - Area (rld_cmnet.area_um2)
     - 28416 um2
   * - integrator_tau, R_eq (Cf + Cs) (cmnet_integrator)
     - 58.4 us at tt_1v80_27c, 70.6 us at ss_1v60_m20c, 47.1 us at ff_1v95_85c
   * - Strapped averaging unit fault (averaging_unit_strapped)
     - caught by LVS

cmnet_integrator drives ELA and ERA together about VDD/2, holds SUM with an inverting bench amplifier of gain 1e6 whose output is RLD, ties CF to SUM as rld_freeze does in the loop, and reads tau = 1/(2 pi f |RLD/ELA|) at 10 Hz, where Rz's zero and the amplifier's finite gain move the figure by less than 0.1%. The schematic reads 57.0 us at tt_1v80_27c. The drawn cell reads 2.4% more, and 1.9% of that is the resistor model itself: it adds 0.247 um to each device's length and one 685 Ohm head to each device, so a unit drawn as 18 segments is 854.6 kOhm against 839.0 kOhm for one 900 um device. The rest is wiring capacitance in parallel with Cf and Cs, mostly the met4 straps over the plates. Rz and the averaging strings rise alike, so Rz/R_eq is unchanged. The row's limit of 100 us comes from the 50 Hz rejection, which is about 1/(2 pi 50 Hz tau), so the 30 dB of cm_rejection_corners needs tau within 100 us. With the last unit of ERA's string left open in a scratch copy of the schematic, the row read 114.1 us and failed.

The planted fault (tests/faults/averaging_unit_strapped.patch) adds a met1 strap from the lower head of A1's last segment (RA1) to the lower head of B1's first segment, inside ERA's string. LVS reports five res_high_po in the layout against three and an extra net. A swap of two whole units would not be seen, since LVS merges series resistors and compares no bodies.

Flag and anti-windup in the driver's benches
============================================

signoff/rld_driver.toml gives both cells their layout keys, so every bench of the driver simulates their extracted netlists beside the extracted core. Each bench that touches them was run with ``signoff sim signoff/rld_driver.toml BENCH --corner CORNER --samples 0 -j 2`` at tt_1v80_27c and at the corner where its row has least margin, and against the same run of the tree before the cells were drawn (schematic flag and anti-windup with their wire estimates, extracted core):

.. list-table::
   :header-rows: 1
   :widths: 28 22 25 25

   * - Row
     - Corner
     - Schematic cells
     - Drawn cells
   * - loff_window, mV
     - tt_1v80_27c
     - 55.56
     - 55.98
   * - loff_window, mV
     - ss_1v60_m20c
     - 48.87
     - 48.93
   * - loff_hysteresis, mV
     - ff_1v95_m20c
     - 23.17
     - 23.10
   * - loff_current, uA
     - tt_1v80_27c
     - 0.877
     - 0.877
   * - loff_powerdown, % of VDD
     - ss_1v60_m20c
     - 0.006
     - 0.057
   * - loff_steady, % of VDD
     - ff_1v95_85c
     - 0.088
     - 0.087
   * - loff_dry, % of VDD
     - ff_1v95_m20c
     - 0.021
     - 0.036
   * - loff_open_high
     - ff_1v95_85c
     - 0.972
     - 0.972
   * - loff_open_clean, stray edges
     - tt_1v80_27c and ff_1v95_85c
     - 0
     - 0
   * - wake_up, us
     - ss_1v60_85c
     - 216.0
     - 217.4
   * - wake_up_dry, us
     - ss_1v60_85c
     - 842.1
     - 841.4

No row moved by more than 1% of its limit. The flag's supply current in power-down, which has no row of its own, rose from 0.06 to 0.14 nA at tt (pd_idd_na of loff_thresholds). That was not traced further.

Mid-rail reference and common-mode network in the driver's benches
===================================================================

signoff/rld_driver.toml gives rld_vref and rld_cmnet their layout keys, so every driver bench now simulates their extracted netlists beside the extracted core. We ran the benches that touch the two cells with ``signoff sim signoff/rld_driver.toml BENCH --corner CORNER --samples 0 -j 2``, and again with a scratch copy of the configuration without the two keys (extracted core, rld_vref and rld_cmnet as schematics):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench, figure
     - Corner
     - Drawn passives
     - Schematic passives
   * - cm_loop, rejection_db
     - tt_1v80_27c
     - 34.70
     - 34.91
   * - cm_loop, rejection_db
     - ss_1v60_85c
     - 32.61
     - 32.81
   * - cm_loop, error_mv
     - tt_1v80_27c
     - 0.773
     - 0.747
   * - cm_loop, error_mv
     - ss_1v60_85c
     - 1.161
     - 1.141
   * - cm_loop, idd_ua
     - tt_1v80_27c
     - 113.74
     - 113.76
   * - startup, start_us
     - tt_1v80_27c
     - 232.1
     - 307.3
   * - startup, start_us, dry 1 MOhm and 400 pF
     - ss_1v60_85c
     - 927.9
     - 921.9
   * - pd_wake, start_us, dry 1 MOhm and 400 pF
     - ss_1v60_85c
     - 839.0
     - 842.1
   * - cm_margin, pm_deg, dry 1 MOhm and 400 pF
     - ff_1v95_m20c
     - 57.97
     - 57.46
   * - cm_margin, pm_deg, wet 10 kOhm and 100 pF
     - ff_1v95_m20c
     - 56.40
     - 56.69
   * - inner_loop, pm_deg, 150 pF
     - ff_1v95_m20c
     - 69.50
     - 68.80
   * - cm_offset, rejection_db, dry, +300 mV
     - ss_1v60_m20c
     - 33.05
     - 33.25
   * - pd_current, idd_pd_na
     - ff_1v95_85c
     - 731.99
     - 731.98
   * - loff_dry, sum_residue_mv
     - tt_1v80_27c
     - 0.503
     - 0.483
   * - model, model_cm_rejection_error_db
     - tt_1v80_27c
     - 0.204
     - 0.114
   * - model, r_eq_mohm and cf_pf (fitted)
     - tt_1v80_27c
     - 2.282 and 22.39
     - 2.241 and 22.05

Every row stays met. The rejection falls by 0.2 dB at each corner run, in cm_loop and cm_offset alike, as the 2.4% longer integrator time constant predicts (20 log 1.024). The start-up time at tt_1v80_27c moves by 75 us because the body settles on a slow tail that runs 8 to 10 mV above mid-rail, right at the 1% band of 9 mV, so 1 mV less of tail with the drawn cells brings the last crossing of the band forward. Each cell drawn alone moved it by less than 4 us. Every other figure moved by less than 1 deg or 9 us, and the millivolt residues (error_mv, sum_residue_mv) by at most 0.03 mV. The model bench fits 1.8% more R_eq and 1.5% more Cf to the drawn cell, and its rejection error against the transistors grows from 0.11 to 0.20 dB, against the 1 dB of model_cm_rejection.

The extracted rld_cmnet carries 386 resistor segments and 14 MIM units with their wiring capacitors, which slows the transient benches. The wall time of ``signoff sim`` for cm_loop at tt_1v80_27c was 7.5 s against 6.0 s with the schematic, for cm_offset at tt_1v80_27c 120 s against 84 s, and for loff_dry 31 s against 16 s.
