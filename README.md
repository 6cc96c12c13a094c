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

rld_core, both amplifier stages, is drawn by layout/rld_core.py and passes DRC (KLayout and Magic), LVS (netgen) and extraction in signoff/rld_core.toml, whose verdict is SIGNOFF PASS. The drawn core is 195 x 159 um (30980 um2, rld_core.area_um2). Every row of signoff/rld_driver.toml simulates the extracted core (Magic, capacitance only) with rld_bias, rld_vref and rld_cmnet as schematics. signoff's table calls these rows "on the schematic" because the other cells stay schematic, but the core in each deck is the extracted one.

The figures below come from one whole run of `signoff run signoff/rld_driver.toml` on this tree (five corners, 40 seeds for offset and mismatch_yield). The model rows come from `signoff sim signoff/rld_driver.toml model` at the five corners (doc/model.rst has the command and every fitted parameter). The cm_regulation figure is nominal and leaves the untrimmed offset out, and the body's error over 40 seeds belongs to the datasheet, which is not written yet.

| Row | Limit | Worst figure | Where | Status | Source |
|---|---|---|---|---|---|
| DC open-loop gain | at least 85 dB | 96.1 dB | ff_1v95_85c | met | extracted core |
| Unity-gain frequency, 120 pF | at least 1.5 MHz | 0.89 MHz | ss_1v60_m20c | missed, pending | extracted core |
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

The unity-gain frequency at the slow corners is the one binding row still missed. Its three recorded attempts and the analysis that shows why it trades against the phase margin at the fast corners are in the design notes (section "Unity-gain frequency at the slow corners"). Two faults are planted as patches on a copy and caught: a start-up kick that never fires (bias_start) and one crossed finger in the input cross-quad (lvs). doc/design_notes.rst has the design changes, the offset budget and the design failures, doc/design_review.rst the findings of both reviews, doc/layout.rst the floorplan and doc/crossings.rst the runs at the crossings of the specification's ranges, and doc/model.rst the real-number model.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic and netgen (which signoff runs), Icarus Verilog 13 for the model, the sky130A PDK under `$PDK_ROOT`, a Python with the klayout module as `$PYTHON_EXE`, GNU make and Python 3.11 with the packages in requirements.txt. signoff runs the benches at every corner and holds each figure to the specification. The last line of its output decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

```
make signoff    # draws the core, then signoff run, whole, on every configuration in signoff/
make test       # the measurement scripts' tests (pytest)
```

Both build the project's venv in build/venv from requirements.txt when it is missing or older than that file, and run the scripts with it. `.ci/run` installs the system packages and runs both. While designing, one bench at one corner runs with `make sim BENCH=open_loop CORNER=tt_1v80_27c`.

`make gds` draws the core into build/gds/rld_core.gds with the klayout module of `$PYTHON_EXE`. `make diagnostics` runs the benches that read devices by name (the input pair's operating point, the nodal zero and output pole, and the IFPC mirror ratio over 40 seeds) on the schematic, outside sign-off. `make crossings` runs the shortest bench of each block at six crossings of the specification's ranges, outside CI. doc/crossings.rst lists them with the results of the last run. `make characterise` runs the longer sweeps of the whole driver, also outside CI, and writes its results, failures included, into doc/characterisation_tables.rst, which doc/characterisation.rst includes.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the cells, one SPICE subcircuit a file |
| benches/ | ngspice testbenches, one a bench, and the body and electrode model |
| measure/ | scripts that measure loop gain, settling and slew, and start-up from the benches' records, and the model bench with its fit |
| model/ | the real-number SystemVerilog model of the amplifier and the driver, with its follower testbench |
| tests/ | pytest tests of the scripts, with their inputs in tests/cases/ |
| layout/ | the klayout.db script that draws rld_core |
| signoff/ | the sign-off configurations (rld_driver.toml, with the locked limits, and rld_core.toml for the drawn core), the pending list, and in signoff/crossings/, signoff/diagnostics/ and signoff/characterise/ the configurations of the crossings, the diagnostic benches and the characterisation |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |
| doc/ | design notes, the design review, the crossings and the characterisation |
