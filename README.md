# Right-leg drive for an ECG patch

This is the right-leg bias-electrode driver of a wearable ECG patch chip in SKY130. It senses the common mode of the two electrode buffers, integrates its error against a mid-rail reference, and drives the right-leg electrode through 120 pF of cable, which holds the wearer's body at mid-rail and rejects 50 Hz pickup. It runs from 1.6 to 1.95 V over -20 to 85 C. A power-down input turns every branch off and releases the right-leg electrode, from the first few hundred millivolts of a supply ramp, and a lead-off flag rises when the loop loses regulation, as it does when the right-leg lead comes off. The common-mode loop keeps its margin with gel electrodes from wet (10 kOhm) to dry (1 MOhm), tolerates 300 mV of electrode offset, and stops its integrator while the output is railed, so that wake-up and power-on with dry electrodes do not wind up.

The amplifier is a two-stage design with inner feedforward path compensation (IFPC). Its recycling folded cascode first stage feeds the tail of the common-source second stage through a current mirror, which puts a left-half-plane zero near the output pole with no nulling resistor and no extra branch current. Every device is a 1.8 V device of the PDK (nfet_01v8, pfet_01v8, pfet_01v8_lvt, cap_mim_m3_1 and res_high_po).

```
             R_avg                 Cf (MIM)   Rz
   ELA ────/\/\/──┐         ┌──────||────/\/\/──┐
   ERA ────/\/\/──┴── SUM ──┼──────||───────────┤  Cs
                            ├─ INN              │
                            │   rld_core ───────┴── RLD ──▶ 120 pF ‖ 1 MΩ, 200 kΩ, electrode, body
   rld_vref ── VMID ────────┼─ INP
   rld_bias ── VBP, VBN ────┼──▶ rld_core, rld_loff
                            ├─ rld_freeze, opens Cf's path while SUM is far from VMID
                            └─ rld_loff ── LOFF        PD ──▶ every cell
```

| Cell | File | Ports | Contents |
|---|---|---|---|
| rld_bias | ip/rld_bias.sp | VDD VSS VBP VBN PD | constant-gm beta multiplier with its start-up branch and power-down switches |
| rld_core | ip/rld_core.sp | VDD VSS INP INN OUT VBP VBN PD | both amplifier stages (ip/rld_rfc.sp and ip/rld_cs.sp), with the switches that turn M13 and M14 off |
| rld_vref | ip/rld_vref.sp | VDD VSS VMID PD | res_high_po divider with an RC filter and a switch that opens it |
| rld_cmnet | ip/rld_cmnet.sp | ELA ERA SUM CF RLD VSS | averaging resistors, Cf with Rz on the RLD side (its top plate is CF), and Cs from SUM to RLD |
| rld_freeze | ip/rld_freeze.sp | VDD VSS SUM CF VMID VBN PD | anti-windup: two comparators on SUM about VMID, at about twice the lead-off window, and the switch between SUM and CF that they open |
| rld_loff | ip/rld_loff.sp | VDD VSS SUM VMID VBN PD LOFF | window comparator on SUM about VMID, with hysteresis |
| rld_driver | ip/rld_driver.sp | VDD VSS ELA ERA RLD VMID PD LOFF | the whole driver, the level above the six cells |

| Pin of rld_driver | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V, and ground |
| ELA, ERA | input | electrode buffer outputs |
| RLD | output | right-leg drive into the cable and the patient protection resistor; high impedance in power-down |
| VMID | output | mid-rail reference, for gates only; at VDD in power-down |
| PD | input, 1.8 V CMOS | high for power-down; it must be driven, never left floating |
| LOFF | output, 1.8 V CMOS | high while SUM is outside the window about VMID; low in power-down |

## Results

Every cell is drawn by its own klayout.db script in layout/ and signed off alone by its own configuration in signoff/ (DRC in KLayout and Magic, LVS in netgen, extraction and one row on the cell), and every one ends SIGNOFF PASS. layout/rld_driver.py places the six cells and straps them into the whole driver, 380.4 x 312.0 um (0.119 mm2), and signoff/rld_driver_drawn.toml passes its DRC, LVS, extraction, LEF and its row, the 50 Hz rejection on the flat extraction with every strap (33.1 dB worst, at ss_1v60_m20c). Every row of signoff/rld_driver.toml simulates the six extracted cells (Magic, capacitance only). The model rows come from the model bench, which fits the real-number model to the extracted core and passives at each corner and runs it in Icarus.

The verdict of signoff/rld_driver.toml is SIGNOFF OPEN, not SIGNOFF PASS, and only SIGNOFF PASS is signed off. One binding row, the unity-gain frequency, is missed at tt_1v80_27c and at both slow corners. The locked limits record it as out of reach for this output stage within the specification's 120 uA, with four attempts whose records are in doc/attempts/, so it stays printed as unmet with its best figure and stands in signoff/pending. In the clean clone of `.ci/run` the run of signoff/rld_driver.toml ended SIGNOFF OPEN (exit 0) with that row as its only open item, every planted fault was caught, and the seven other configurations ended SIGNOFF PASS. `make release` runs the same with the release bars, and it was not run on this tree. Every other binding row and every project row is met wherever it is judged, and of the two stretch rows the DC gain of 110 dB is missed. signoff/pending also lists one miss outside the sign-off corners (at the crossings ff_1v60_85c and fs_1v80_27c the follower cannot reach the slew step's bottom, so settling has no figure there, doc/crossings.rst).

The figures below come from one whole run of `signoff run signoff/rld_driver.toml` (five corners, 40 seeds for offset and mismatch_yield), made by `.ci/run` in a clean clone of commit 3352451, with every cell extracted. `.ci/run` passed again on commits eec9339 and 899cdf5, after the layout scripts came to share the core script's functions with every GDS unchanged, and both runs' spec/values.csv are identical to that of 3352451. The design notes, section "The drawn driver", explain the rows that moved when the cells were drawn.

| Row | Limit | Worst figure | Where | Status | Source |
|---|---|---|---|---|---|
| DC open-loop gain | at least 85 dB | 95.9 dB | ff_1v95_85c | met | extracted |
| Unity-gain frequency, 120 pF | at least 1.5 MHz | 0.90 MHz (1.19 MHz at tt) | ss_1v60_m20c | missed, out of reach, pending | extracted |
| Phase margin, 60 to 150 pF | at least 55 deg | 57.8 deg | ff_1v95_85c, 150 pF | met | extracted |
| 1% settling of a 100 mV follower step | at most 1000 ns | 831 ns | ss_1v60_m20c | met | extracted |
| Untrimmed input offset, mean and 3 sigma of 40 seeds | within 12 mV | 7.3 mV | ss_1v60_m20c | met | extracted |
| Seeds meeting phase margin and settling | at least 38 of 40 | 40 of 40 | ss_1v60_m20c | met | extracted |
| Supply current | at most 120 uA | 112.9 uA | tt_1v80_27c | met | extracted |
| 50 Hz common-mode rejection | at least 30 dB | 34.7 dB | tt_1v80_27c | met | extracted |
| Body held at mid-rail after settling | at most 5 mV | 1.16 mV | ss_1v60_85c | met | extracted |
| Start-up from 1 us and 1 ms supply ramps | at most 1000 us | 301 us | tt_1v80_27c | met | extracted |
| Model settling against the transistors | within 20% | 15.1% | ss_1v60_m20c | met | model against extracted |
| DC gain, stretch | at least 110 dB | 95.9 dB | ff_1v95_85c | missed, gates nothing | extracted |
| Slew rate into 120 pF, stretch | at least 0.5 V/us | 0.64 V/us | ss_1v60_m20c | met | extracted |

The project adds its own rows, every one at every corner unless it says otherwise:

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| input_headroom, upper input limit above the step's top | at least 50 mV | 162 mV | ss_1v60_m20c | extracted |
| bias_start, bias from its zero-current state to 90% | at most 20 us | 4.3 us | ss_1v60_m20c | extracted |
| cm_rejection_corners, 50 Hz rejection | at least 30 dB | 32.6 dB | ss_1v60_85c | extracted |
| saturation_margin, least VDS - VDSAT in the core | at least 50 mV | 51.8 mV | ss_1v60_m20c | extracted |
| model_zero, the model's IFPC zero in the left half plane | above 0 MHz | 5.59 MHz | ss_1v60_85c | model fitted to the extracted core |
| model_cm_rejection, the driver model's 50 Hz rejection against the transistors' | within 1 dB | 0.21 dB | ss_1v60_m20c | model against extracted |
| pd_supply_current_tt, supply current in power-down, tt only | at most 100 nA | 3.4 nA | tt_1v80_27c | extracted |
| pd_supply_current, supply current in power-down | at most 2 uA | 732 nA | ff_1v95_85c | extracted |
| pd_rld_current, RLD current in power-down, RLD at VSS and at VDD | at most 1 uA | 605 nA | ff_1v95_85c | extracted |
| pd_ramp_current, supply current above the displacement current, PD held through a 1 ms ramp | at most 2 uA | 822 nA | ff_1v95_85c | extracted |
| pd_ramp_bias_current, the bias's own current through the same ramp | at most 100 nA | 28 nA | ff_1v95_85c | extracted |
| pd_ramp_rld_current, RLD's current into its load and the body through the same ramp | at most 1 uA | 611 nA | ss_1v60_85c | extracted |
| wake_up, PD falling to the body within 1% of mid-rail | at most 1000 us | 221 us | ss_1v60_85c | extracted |
| wake_up_dry, the same with resistive 1 MOhm electrodes and 400 pF | at most 1000 us | 849 us | ss_1v60_85c | extracted |
| startup_dry, start-up from 1 us and 1 ms ramps with the same electrodes | at most 1000 us | 928 us | ss_1v60_85c | extracted |
| pd_toggle_wake, wake-up after 1 ms of power-down from operation | at most 1000 us | 216 us | ss_1v60_85c | extracted |
| cm_margin_dry, common-mode loop, resistive 1 MOhm electrodes, 400 pF | at least 45 deg | 58.0 deg | ff_1v95_m20c | extracted |
| cm_margin_wet, common-mode loop, wet 10 kOhm electrodes, 100 pF | at least 45 deg | 56.4 deg | ff_1v95_m20c | extracted |
| inner_loop_margin, the amplifier's loop inside the driver, 60 and 150 pF | at least 45 deg | 68.2 deg | ff_1v95_85c, 150 pF | extracted |
| offset_rejection_wet, 50 Hz rejection with +300 and -300 mV of electrode offset, wet 10 kOhm, 400 pF | at least 30 dB | 32.6 dB | ss_1v60_85c, +300 mV | extracted |
| offset_rejection_dry, the same with resistive 1 MOhm electrodes and 200 pF | at least 30 dB | 32.6 dB | ss_1v60_85c, -300 mV | extracted |
| offset_loff_wet and offset_loff_dry, peak LOFF at the same points | at most 10% of VDD | 0.11% | ss_1v60_85c, wet, +300 mV | extracted |
| loff_window, smaller trip point of SUM from VMID | 25 to 100 mV | 49.0 to 65.0 mV | ss_1v60_m20c to ff_1v95_85c | extracted |
| loff_hysteresis | at least 10 mV | 23.1 mV | ff_1v95_m20c | extracted |
| loff_current, lead-off comparator, tt only | at most 1 uA | 0.87 uA | tt_1v80_27c | extracted |
| loff_steady, peak LOFF with the body model and mains | at most 10% of VDD | 0.075% | ss_1v60_85c | extracted |
| loff_dry, peak LOFF with dry 1 MOhm electrodes, 400 pF and mains | at most 10% of VDD | 0.080% | ff_1v95_m20c | extracted |
| loff_open_high, share of each mains period with LOFF high, lead open | at least 0.75 | 0.972 | ff_1v95_85c | extracted |
| loff_open_clean, LOFF's falling edges away from the mains' zero crossings, lead open | none | 0 | every corner | extracted |
| loff_powerdown, peak LOFF in power-down with SUM outside the window | at most 10% of VDD | 0.059% | ss_1v60_m20c | extracted |

The model's settling agrees with the transistors within 8.5 to 14.9% over the corners, inside the specification's 20% but above the 10% aimed for at some corners. doc/model.rst explains why (the transistors' rising 100 mV edge is slowed by the IFPC path's large-signal behaviour, which the linear model leaves out).

Eight faults are planted as patches on a copy, in ten fault entries over four configurations, and signoff's faults check passes when each entry fails its row. Every patch that breaks a drawn cell makes the same slip in its layout script as in its schematic, and its entry draws the copy again (`make gds`), because the benches simulate the extracted cells. The faults are: a start-up kick that never fires (bias_start, and bias_current in signoff/rld_bias.toml), one crossed finger in the input cross-quad (lvs, in signoff/rld_core.toml), M14's gates on the INN side's diode N4, which reverses the feedforward and is caught twice, by phase_margin on the transistors and by the model's fitted zero (model_zero), the divider's power-down switch left on (pd_supply_current_tt), the lead-off flag's upper comparator with its inputs swapped (loff_open_high), the bias's power-down switch bypassed (pd_ramp_bias_current), the anti-windup switch that never opens (wake_up_dry), and one node of ELA's averaging string strapped to a node of ERA's in the drawn rld_cmnet (lvs, in signoff/rld_cmnet.toml).

The cm_regulation and supply_current rows are nominal, with no mismatch. The body's error from mid-rail follows the untrimmed offset, so over 40 seeds at ss_1v60_m20c it has a sigma of 3.1 mV and 6 of 40 seeds leave it more than 5 mV from mid-rail, the worst at 6.77 mV (`make characterise` on the drawn driver with the layouts of 3352451, every cell extracted, doc/characterisation.rst). Over 40 seeds at tt the supply current had a sigma of 5.1 uA and spread from 103.3 to 124.3 uA, so 5 of 40 seeds drew more than 120 uA (`signoff sim signoff/rld_driver.toml cm_loop --corner tt_1v80_27c --samples 40`, extracted core, on commit 11fcbed, before the anti-windup added 0.3 uA; the design notes, section "Supply current with mismatch"). Neither gates sign-off, and both are stated in the datasheet. With dry 1 MOhm electrodes and 400 pF of body the mains swing leaves little room for an electrode offset: 75 to 100 mV is held at 1.6 V and 50 Hz, 150 to 200 mV at 1.8 V, and none at 1.6 V and 60 Hz, where the loop clips with no offset at all (the characterisation, section "Electrode offset at the dry point", from its earlier run on the circuits of commit bf7e4d0 with the extracted core and the other cells as schematics, because the envelope has not been run with every cell extracted). The driver model has no anti-windup, so its wake-up with dry electrodes winds up as the circuit did before rld_freeze (doc/model.rst). The lead-off flag is held with the mains pickup on: with no mains and no leakage an open lead leaves SUM where it was, so detection relies on the body's drift (doc/datasheet.rst).

doc/datasheet.rst is the datasheet, with the electrical characteristics over the five corners, the modes and its curves. doc/design_notes.rst has the design changes, the offset and supply-current budgets and the design failures, doc/design_review.rst the findings of every review, doc/attempts/ the records of the unity-gain attempts, doc/layout.rst the floorplan, doc/crossings.rst the runs at the crossings of the specification's ranges, doc/model.rst the real-number model and doc/characterisation.rst the longer runs of the whole driver (rejection against frequency, the 50 Hz transient up to clipping, the common-mode loop's stability over electrode and body values, the body's recovery from a step with a dry electrode, and the spread over 40 seeds).

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic and netgen (which signoff runs), Icarus Verilog 13 for the model, xschem for the symbol's test, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in requirements.txt, which include the klayout module that draws the cells. signoff runs the benches at every corner and holds each figure to the specification. The last line of its output decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

The driver is not signed off: in `make signoff` the run of signoff/rld_driver.toml ends SIGNOFF OPEN, with the unity-gain frequency as the only open item, and the runs of the drawn driver (signoff/rld_driver_drawn.toml) and of each drawn cell end SIGNOFF PASS. `make release` was not run on this tree.

```
make signoff    # prints signoff/pending, draws every cell and the driver, writes its LEF, then signoff run, whole, on every configuration in signoff/
make release    # the same with signoff's release bars (--release)
make test       # the measurement scripts' tests (pytest)
```

Both build the project's venv in build/venv from requirements.txt when it is missing or older than that file, and run the scripts with it. `.ci/run` installs the system packages and runs both. While designing, one bench at one corner runs with `make sim BENCH=open_loop CORNER=tt_1v80_27c`.

`make gds` draws every cell of layout/ into build/gds/, the six cells first and then the whole driver (rld_driver.gds), with the klayout module of `$PYTHON_EXE` where it has one, and of the project's venv everywhere else. `make lef` writes the driver's LEF to build/lef/rld_driver.lef with Magic. `make diagnostics` runs the benches that read devices by name (the input pair's operating point, the nodal zero and output pole, the IFPC mirror ratio over 40 seeds and the output devices' leakage in power-down) on the schematic, outside sign-off. `make loff_seeds` runs the lead-off thresholds over 40 seeds at ss_1v60_m20c. `make crossings` runs the shortest bench of each block at six crossings of the specification's ranges, outside CI. doc/crossings.rst lists them with the results of the last run. `make characterise` runs the longer sweeps of the whole driver, also outside CI, and writes its results, failures included, into doc/characterisation_tables.rst, which doc/characterisation.rst includes. `make datasheet` writes the datasheet's table (doc/datasheet_table.rst) and curves (doc/plots/) from the records of a whole sign-off run in build/signoff/rld_driver and of `make characterise` in build/characterise.

The controller of the plan, rld_ctrl, is not built yet and stands in signoff/pending, so the project has no RTL, no logic bench and no OpenROAD flow yet. The SystemVerilog in model/ is the real-number model, which runs in simulation only.

## Placing the driver in a schematic

xschem/rld_driver.sym is the xschem symbol of the whole driver, with the pins VDD, VSS, ELA, ERA, RLD, VMID, PD and LOFF in the order of the rld_driver subcircuit. Its spice_sym_def attribute writes `.include` of ip/rld_driver.sp into the netlist, with the absolute path found from the symbol's own folder, and xschem takes the instance's pin order from the `.subckt` line of that file. The chip's top level finds the symbol once the project's xschem/ folder is on its library path, for example in its xschemrc:

```
append XSCHEM_LIBRARY_PATH :/path/to/rld/xschem
```

ip/rld_driver.sp holds only the level above the cells, so the top level also includes the six cells, for example from a code block (devices/code_shown.sym) beside the symbol:

```
.include /path/to/rld/ip/rld_bias.sp
.include /path/to/rld/ip/rld_vref.sp
.include /path/to/rld/ip/rld_core.sp
.include /path/to/rld/ip/rld_cmnet.sp
.include /path/to/rld/ip/rld_freeze.sp
.include /path/to/rld/ip/rld_loff.sp
```

ip/rld_core.sp includes rld_rfc.sp and rld_cs.sp from its own folder. To simulate the drawn driver, include the extracted netlist that `signoff extract signoff/rld_driver_drawn.toml rld_driver` writes to build/extracted/rld_driver.spice in place of ip/rld_driver.sp and the six cells. It is flat, with the same ports, and holds the wiring between the cells as well as inside them. The PDK's models come from the top level's own `.lib` line. tests/test_symbol.py netlists a schematic that places the symbol (tests/cases/rld_driver_place.sch) with xschem in batch mode and checks the instance line against the subcircuit's ports.

## Placing the drawn driver

`make lef` draws the driver and writes its GDS and LEF: build/gds/rld_driver.gds, whose top cell rld_driver holds the six cells as instances, and build/lef/rld_driver.lef. The macro is a CLASS BLOCK of 380.4 x 312.0 um. Its eight pins sit at its left edge on met1 and met2, and each layer it uses is one OBS over the whole cell. Nothing is drawn on met5, so the chip's router may cross it there. VDD and VSS are 2 um wide pins. The high-impedance nodes SUM and CF stay inside the macro, and VMID, which does leave it, feeds gates only. doc/layout.rst has the floorplan.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the cells, one SPICE subcircuit a file |
| benches/ | ngspice testbenches, one a bench, the body and electrode model and its variant with parameters, and the decks of the model bench |
| measure/ | scripts that measure loop gain (also from a voltage and a current injection), settling and slew, start-up and wake-up, saturation margin, rejection against frequency, mains residue, the body's recovery from a step, the lead-off thresholds and the open-lead flag from the benches' records, statistics over seeds, and the model bench with its fit |
| model/ | the real-number SystemVerilog model of the amplifier and the driver, with its follower testbench |
| xschem/ | the symbol of the whole driver |
| layout/ | the klayout.db scripts that draw each cell and the whole driver (rld_driver.py), and Magic's script for the driver's LEF |
| signoff/ | the sign-off configurations (rld_driver.toml, with the locked limits, rld_driver_drawn.toml for the drawn driver and its LEF, and one for each drawn cell), the pending list, and in signoff/crossings/, signoff/diagnostics/ and signoff/characterise/ the configurations of the crossings, the diagnostic benches and the characterisation |
| tests/ | pytest tests of the scripts, the model and the symbol, with their inputs in tests/cases/ |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |
| doc/attempts/ | the records of the unity-gain attempts, with the scripts that run them again on a copy |
| doc/ | the datasheet with its generated table and curves (doc/plots.py, doc/datasheet_table.py), the design notes, the design review, the layout notes, the crossings, the model notes and the characterisation |
