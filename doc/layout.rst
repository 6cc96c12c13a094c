Layout of the amplifier core
============================

rld_core, both amplifier stages, is drawn by ``layout/rld_core.py`` with klayout.db into ``build/gds/rld_core.gds`` (``make gds``). The script draws flat into one top cell named rld_core, straight from the PDK's layers. Every size and count comes from the device table at its top, which mirrors ip/rld_rfc.sp and ip/rld_cs.sp, so a new set of sizes is drawn by editing that table and running ``make gds`` again. The layout picks its own finger count: LVS compares the total W and L of merged parallel devices, so nf in the schematic is free to differ.

Floorplan
---------

Every transistor is built from units of two fingers that share a drain, or one finger where W is under 1 um. Units with the same source and finger width share diffusion, so a row of them is one island of alternating source and drain strips. Units are placed in rows, and the rows are stacked from the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Row
     - Well
     - Contents
   * - bias_n
     - substrate
     - M5, M6 and the NMOS cascode bias devices xmbn, xmcn2 and xmcn1.
   * - mirrorB, mirrorA
     - substrate
     - The NMOS mirror array of the first stage and the IFPC tail M14, all of the 2/0.5 um unit, with a dummy at each end.
   * - output
     - VDD
     - M13 (42 units of 2 x 10/0.7 um) between two dummies.
   * - load
     - VDD
     - M7 and M8 interdigitated ABBA between dummies, M9 and M10 side by side, then the tail M0 (11 units between dummies) and the cascode bias devices. If the load and tail devices ever outgrow the output row, they are split into two rows.
   * - quad0, quad1
     - TAIL
     - The input cross-quad, with a dummy at each end of each row.

Each row has a tap stripe above and one below, so that every p-diffusion lies within the 15 um of an n-tap that Magic's LU.3 rule allows. The taps of the two quad rows tie their own n-well to TAIL. The other PMOS rows share one n-well on VDD, and the substrate taps are on VSS. Every PMOS is pfet_01v8_lvt, with LVTN over each island.

Matching
--------

The input devices are split into 16 units each (32 fingers of 9.375 um, 300 um in all). The first quad row repeats xm1a, xm2a, xm1b, xm2b, and the second row is the first reversed. Each unit then has its mirror image through the centre of the quad, so all four devices share one centroid, and every INP unit sits over an INN unit. The unit count of each device is rounded up to an even number for this.

The mirror array has an odd number of slots in each of its two rows. M3N takes the centre of the upper row and M4N the centre of the lower row, so the two diodes lie on the array's axis, one above the other. The K units of M3 sit next to M3N, and those of M4 next to M4N. The N units of M14 fill the remaining slots from the centre outward, alternating rows and sides, and any slot left over becomes a dummy. With K = 2 and N = 33 that is 21 slots a row and three dummies in the outermost slots.

Cc is an array of eight 27.2 um MIM units beside the second stage, on one met3 bottom plate (OUT). The top plates (OUT1) are reached through a column of via3 down the middle of each capm and joined by a met4 spine in each column. We use a spine instead of a full met4 plate because Magic counts met4 over met3 as wiring capacitance in addition to the MIM's own, although the capm plate shields it. A full plate added 584 fF from OUT1 to OUT and gave a crossover of 1.486 MHz at tt, against 1.524 MHz with the spines, which add 105 fF.

Wiring
------

Gate buses run on met2 below each row and drain and source buses on met2 above it, one bus a net. Each contact strip rises on met1 to the bus of its own net, and each gate bar's contact drops on met1 to its gate bus. Every bus runs right to a met3 track of its net, and the tracks join the rows. The seven ports (VDD VSS INP INN OUT VBP VBN) are labelled on met1 pads under the bottom ends of their tracks. Dummies have gate, drain and source on the rail of their row (TAIL in the quad, VDD or VSS elsewhere), and LVS drops them.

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
     - 75 devices and 7 ports match
     -
   * - Extraction
     - 2382 fF of wiring
     -
   * - Area (rld_core.area_um2)
     - 21880 um2
     - 178.3 x 122.7 um
   * - DC open-loop gain, 120 pF
     - 94.2 dB at tt, 93.3 dB at ss_1v60_m20c, 71.9 dB at ff_1v95_85c
     - The ff figure is pending. The schematic gives 72.4 dB there.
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
     - 94.8
     - 1.560
     - 64.4
   * - tt_1v80_27c, extracted
     - 94.2
     - 1.524
     - 60.2
   * - ss_1v60_m20c, schematic
     - 94.5
     - 0.981
     - 69.2
   * - ss_1v60_m20c, extracted
     - 93.3
     - 0.946
     - 65.5
   * - ff_1v95_85c, schematic
     - 72.4
     - 2.262
     - 58.8
   * - ff_1v95_85c, extracted
     - 71.9
     - 2.223
     - 54.1

The schematic here has no wire estimates any more, since they were removed once the core was drawn.

The layout costs about 4.5 deg of phase margin. To find where, we deleted groups of extracted capacitors from a copy of the tt netlist and ran the bench again with plain ngspice. Removing the wiring of NFF, XA, XB and N4 (136 to 172 fF each, against the 10 to 25 fF that the schematic had estimated) brings back 3.3 deg. NFF, the XA and XB pair, and N4 each bring back 1.2 to 1.8 deg on their own. Removing the 396 fF from TAIL to VSS, which is mostly the quad's n-well on the substrate, brings back 0.3 deg. Most of the node capacitance is in the long met2 buses of the 92 um rows. Spacing the buses twice as far apart gained only 0.6 deg for 14% more area, so it was not kept.
