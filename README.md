# Right-leg drive for an ECG patch

This is the right-leg bias-electrode driver of a wearable ECG patch chip in SKY130. It senses the common mode of the two electrode buffers, integrates its error against a mid-rail reference, and drives the right-leg electrode through 120 pF of cable, which holds the wearer's body at mid-rail and rejects 50 Hz pickup. It runs from 1.6 to 1.95 V over -20 to 85 C.

The amplifier is a two-stage design with inner feedforward path compensation (IFPC). Its recycling folded cascode first stage feeds the tail of the common-source second stage through a current mirror, which puts a left-half-plane zero near the output pole with no nulling resistor and no extra branch current. Every device is a 1.8 V device of the PDK (nfet_01v8, pfet_01v8, pfet_01v8_lvt, cap_mim_m3_1 and res_high_po).

```
             R_avg                 Cf (MIM)
   ELA ────/\/\/──┐         ┌──────||──────┐
   ERA ────/\/\/──┴── SUM ──┴─ INN         │
                                rld_core ──┴── RLD ──▶ 120 pF ‖ 1 MΩ, 200 kΩ, electrode, body
   rld_vref ── VMID ─────────── INP
   rld_bias ── VBP, VBN ──────▶ rld_core
```

| Cell | File | Ports | Contents |
|---|---|---|---|
| rld_bias | ip/rld_bias.sp | VDD VSS VBP VBN | constant-gm beta multiplier with its start-up branch |
| rld_core | ip/rld_core.sp | VDD VSS INP INN OUT VBP VBN | both amplifier stages (ip/rld_rfc.sp and ip/rld_cs.sp) |
| rld_vref | ip/rld_vref.sp | VDD VSS VMID | res_high_po divider with an RC filter |
| rld_cmnet | ip/rld_cmnet.sp | ELA ERA SUM RLD VSS | averaging resistors and the integrating capacitor |
| rld_driver | ip/rld_driver.sp | VDD VSS ELA ERA RLD VMID | the whole driver, the level above the four cells |

## Results

rld_core, both amplifier stages, is drawn by layout/rld_core.py and passes DRC (KLayout and Magic), LVS (netgen) and extraction in signoff/rld_core.toml, whose verdict is SIGNOFF PASS. The drawn core is 195 x 159 um (30980 um2, rld_core.area_um2). Every row of signoff/rld_driver.toml simulates the extracted core (Magic, capacitance only) with rld_bias, rld_vref and rld_cmnet as schematics. signoff's table calls these rows "on the schematic" because the other cells stay schematic, but the core in each deck is the extracted one. The model rows come from the model bench, which fits the real-number model to the extracted core at each corner and runs it in Icarus.

The verdict of signoff/rld_driver.toml is SIGNOFF OPEN, not SIGNOFF PASS. One binding row, the unity-gain frequency, is missed at tt_1v80_27c and at both slow corners and stands in signoff/pending. It has three recorded attempts and the analysis of why it trades against the phase margin at the fast corners in the design notes (section "Unity-gain frequency at the slow corners"), and its remedy, a bias trim against the resistor corner, needs another review of the plan. Every other binding row and every project row is met wherever it is judged, and of the two stretch rows the DC gain of 110 dB is missed. signoff/pending also lists one miss outside the sign-off corners: at the crossings ff_1v60_85c and fs_1v80_27c the follower cannot reach the slew step's bottom, so settling has no figure there (doc/crossings.rst).

The figures below come from one whole run of `signoff run signoff/rld_driver.toml` on this tree (five corners, 40 seeds for offset and mismatch_yield).

| Row | Limit | Worst figure | Where | Status | Source |
|---|---|---|---|---|---|
| DC open-loop gain | at least 85 dB | 96.1 dB | ff_1v95_85c | met | extracted core |
| Unity-gain frequency, 120 pF | at least 1.5 MHz | 0.89 MHz (1.19 MHz at tt) | ss_1v60_m20c | missed, pending | extracted core |
| Phase margin, 60 to 150 pF | at least 55 deg | 57.8 deg | ff_1v95_85c, 150 pF | met | extracted core |
| 1% settling of a 100 mV follower step | at most 1000 ns | 840 ns | ss_1v60_m20c | met | extracted core |
| Untrimmed input offset, mean and 3 sigma of 40 seeds | within 12 mV | 10.2 mV | ss_1v60_m20c | met | extracted core |
| Seeds meeting phase margin and settling | at least 38 of 40 | 40 of 40 | ss_1v60_m20c | met | extracted core |
| Supply current | at most 120 uA | 112.0 uA | tt_1v80_27c | met | extracted core |
| 50 Hz common-mode rejection | at least 30 dB | 34.9 dB | tt_1v80_27c | met | extracted core |
| Body held at mid-rail after settling | at most 5 mV | 0.70 mV | ss_1v60_85c | met | extracted core |
| Start-up from 1 us and 1 ms supply ramps | at most 1000 us | 390 us | ss_1v60_m20c | met | extracted core |
| Model settling against the transistors | within 20% | 15.4% | ss_1v60_m20c | met | model against extracted core |
| DC gain, stretch | at least 110 dB | 96.1 dB | ff_1v95_85c | missed, gates nothing | extracted core |
| Slew rate into 120 pF, stretch | at least 0.5 V/us | 0.63 V/us | ss_1v60_m20c | met | extracted core |

The project adds its own rows, every one at every corner:

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| input_headroom, upper input limit above the step's top | at least 50 mV | 163 mV | ss_1v60_m20c | extracted core |
| bias_start, bias from its zero-current state to 90% | at most 20 us | 3.5 us | ss_1v60_m20c | schematic bias |
| cm_rejection_corners, 50 Hz rejection | at least 30 dB | 32.8 dB | ss_1v60_85c | extracted core |
| saturation_margin, least VDS - VDSAT in the core | at least 50 mV | 51.4 mV | ss_1v60_m20c | extracted core |
| model_zero, the model's IFPC zero in the left half plane | above 0 MHz | 5.57 MHz | ss_1v60_85c | model fitted to the extracted core |

The model's settling agrees with the transistors within 8.3 to 15.4% over the corners, inside the specification's 20% but above the 10% aimed for at three corners. doc/model.rst explains why (the transistors' rising 100 mV edge is slowed by the IFPC path's large-signal behaviour, which the linear model leaves out).

Three faults are planted as patches on a copy, in four fault entries, and signoff's faults check passes when each entry fails its row: a start-up kick that never fires (bias_start), one crossed finger in the input cross-quad (lvs, in signoff/rld_core.toml), and M14's gates on the INN side's diode N4 in both the schematic and the drawn core, which reverses the feedforward and is caught twice, by phase_margin on the transistors and by the model's fitted zero (model_zero).

The cm_regulation and supply_current rows are nominal, with no mismatch. Over 40 seeds at ss_1v60_m20c the body's error from mid-rail has a sigma of 3.29 mV and reaches 7.98 mV, so 5 of 40 seeds miss 5 mV, because it follows the untrimmed offset (`make characterise`, extracted core, doc/characterisation.rst). Over 40 seeds at tt the supply current spreads from 92.5 to 134.5 uA, and 5 of 40 seeds draw more than 120 uA (`signoff sim signoff/rld_driver.toml cm_loop --corner tt_1v80_27c --samples 40`, extracted core, doc/datasheet.rst). Neither gates sign-off, and both are stated in the datasheet.

doc/datasheet.rst is the datasheet, with the electrical characteristics over the five corners and its curves. doc/design_notes.rst has the design changes, the offset budget and the design failures, doc/design_review.rst the findings of both reviews, doc/layout.rst the floorplan, doc/crossings.rst the runs at the crossings of the specification's ranges, doc/model.rst the real-number model and doc/characterisation.rst the longer runs of the whole driver (rejection against frequency, the 50 Hz transient up to clipping, the common-mode loop's stability over electrode and body values, and the spread over 40 seeds).

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic and netgen (which signoff runs), Icarus Verilog 13 for the model, xschem for the symbol's test, the sky130A PDK under `$PDK_ROOT`, a Python with the klayout module as `$PYTHON_EXE`, GNU make and Python 3.11 with the packages in requirements.txt. signoff runs the benches at every corner and holds each figure to the specification. The last line of its output decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

```
make signoff    # prints signoff/pending, draws the core, then signoff run, whole, on every configuration in signoff/
make test       # the measurement scripts' tests (pytest)
```

Both build the project's venv in build/venv from requirements.txt when it is missing or older than that file, and run the scripts with it. `.ci/run` installs the system packages and runs both. While designing, one bench at one corner runs with `make sim BENCH=open_loop CORNER=tt_1v80_27c`.

`make gds` draws the core into build/gds/rld_core.gds with the klayout module of `$PYTHON_EXE`. `make diagnostics` runs the benches that read devices by name (the input pair's operating point, the nodal zero and output pole, and the IFPC mirror ratio over 40 seeds) on the schematic, outside sign-off. `make crossings` runs the shortest bench of each block at six crossings of the specification's ranges, outside CI. doc/crossings.rst lists them with the results of the last run. `make characterise` runs the longer sweeps of the whole driver, also outside CI, and writes its results, failures included, into doc/characterisation_tables.rst, which doc/characterisation.rst includes. `make datasheet` writes the datasheet's table (doc/datasheet_table.rst) and curves (doc/plots/) from the records of a whole sign-off run in build/signoff/rld_driver and of `make characterise` in build/characterise.

The specification has no logic, so the project has no RTL, no logic bench and no OpenROAD flow. The SystemVerilog in model/ is the real-number model, which runs in simulation only.

## Placing the driver in a schematic

xschem/rld_driver.sym is the xschem symbol of the whole driver, with the pins VDD, VSS, ELA, ERA, RLD and VMID in the order of the rld_driver subcircuit. Its spice_sym_def attribute writes `.include` of ip/rld_driver.sp into the netlist, with the absolute path found from the symbol's own folder, and xschem takes the instance's pin order from the `.subckt` line of that file. The chip's top level finds the symbol once the project's xschem/ folder is on its library path, for example in its xschemrc:

```
append XSCHEM_LIBRARY_PATH :/path/to/rld/xschem
```

ip/rld_driver.sp holds only the level above the cells, so the top level also includes the four cells, for example from a code block (devices/code_shown.sym) beside the symbol:

```
.include /path/to/rld/ip/rld_bias.sp
.include /path/to/rld/ip/rld_vref.sp
.include /path/to/rld/ip/rld_core.sp
.include /path/to/rld/ip/rld_cmnet.sp
```

ip/rld_core.sp includes rld_rfc.sp and rld_cs.sp from its own folder. To simulate the drawn core, include the extracted netlist that `signoff extract signoff/rld_core.toml rld_core` writes to build/extracted/rld_core.spice in place of ip/rld_core.sp. It has the same ports. The PDK's models come from the top level's own `.lib` line. tests/test_symbol.py netlists a schematic that places the symbol (tests/cases/rld_driver_place.sch) with xschem in batch mode and checks the instance line against the subcircuit's ports.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the cells, one SPICE subcircuit a file |
| benches/ | ngspice testbenches, one a bench, the body and electrode model and its variant with parameters, and the decks of the model bench |
| measure/ | scripts that measure loop gain, settling and slew, start-up, saturation margin, rejection against frequency and mains residue from the benches' records, statistics over seeds, and the model bench with its fit |
| model/ | the real-number SystemVerilog model of the amplifier and the driver, with its follower testbench |
| xschem/ | the symbol of the whole driver |
| layout/ | the klayout.db script that draws rld_core |
| signoff/ | the sign-off configurations (rld_driver.toml, with the locked limits, and rld_core.toml for the drawn core), the pending list, and in signoff/crossings/, signoff/diagnostics/ and signoff/characterise/ the configurations of the crossings, the diagnostic benches and the characterisation |
| tests/ | pytest tests of the scripts, the model and the symbol, with their inputs in tests/cases/ |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |
| doc/ | the datasheet with its generated table and curves (doc/plots.py, doc/datasheet_table.py), the design notes, the design review, the layout notes, the crossings, the model notes and the characterisation |
