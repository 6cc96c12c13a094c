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

The figures below come from one run of `make signoff` (`signoff run signoff/rld_driver.toml`, five corners, 40 seeds for the mismatch rows) on the schematic with estimated wire loads. The input headroom and saturation margin rows are the exception. Their benches changed after that run, and their figures come from `signoff sim signoff/rld_driver.toml BENCH --corner CORNER --samples 0` runs of the two benches at each of the five corners. Nothing is drawn or extracted yet, and there is no model yet. Rows that are not met stand in signoff/pending with their figures and reasons.

| Row | Limit | Worst figure | Where | Status | Source |
|---|---|---|---|---|---|
| DC open-loop gain | at least 85 dB | 72.4 dB | ff_1v95_85c | pending | schematic |
| Unity-gain frequency, 120 pF | at least 1.5 MHz | 0.98 MHz | ss_1v60_m20c | pending | schematic |
| Phase margin, 60 to 150 pF | at least 55 deg | 53.6 deg | ff_1v95_85c, 150 pF | pending | schematic |
| 1% settling of a 100 mV follower step | at most 1000 ns | 820 ns | ss_1v60_m20c | met | schematic |
| Untrimmed input offset, 3 sigma of 40 seeds | within 12 mV | 15.5 mV | ss_1v60_m20c | pending | schematic |
| Seeds meeting phase margin and settling | at least 38 of 40 | 37 of 40 | ss_1v60_m20c | pending | schematic |
| Supply current | at most 120 uA | 114.5 uA | tt_1v80_27c | met | schematic |
| 50 Hz common-mode rejection | at least 30 dB | 32.0 dB | tt_1v80_27c | met | schematic |
| Body held at mid-rail after settling | at most 5 mV | 0.20 mV | ff_1v95_85c | met | schematic |
| Start-up from 1 us and 1 ms supply ramps | at most 1000 us | 395 us | ff_1v95_85c | met | schematic |
| Input headroom above the step's top | at least 50 mV | 133 mV | ss_1v60_m20c | met | schematic |
| Saturation margin of every core MOSFET | at least 50 mV | -122 mV | ff_1v95_85c | pending | schematic |
| Model settling against the transistors | within 20% | not built | | pending | |
| DC gain, stretch | at least 110 dB | 72.4 dB | ff_1v95_85c | missed, gates nothing | schematic |
| Slew rate into 120 pF, stretch | at least 0.5 V/us | 0.78 V/us | ss_1v60_m20c | met | schematic |

At tt_1v80_27c every amplifier row but the saturation margin is met: 94.8 dB, 1.56 MHz, 59.0 deg at 150 pF and 533 ns. doc/design_notes.rst compares these with the budgets and explains the misses at the other corners, and doc/design_review.rst keeps the findings of the review of the plan.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in requirements.txt. signoff runs the benches at every corner and holds each figure to the specification. The last line of its output decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

```
make signoff      # signoff run, whole, on every configuration in signoff/
make test         # the measurement scripts' tests (pytest)
make diagnostics  # device reads on the schematic: input pair, IFPC mirror ratio, z1 and p1
```

`.ci/run` installs what the project uses and runs both. While designing, one bench at one corner runs with `make sim BENCH=open_loop CORNER=tt_1v80_27c`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the cells, one SPICE subcircuit a file |
| benches/ | ngspice testbenches, one a bench, and the body and electrode model |
| measure/ | scripts that measure loop gain, settling and slew, and start-up from the benches' records |
| tests/ | pytest tests of the scripts, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list, with the diagnostic benches' own configuration in signoff/diagnostics/ |
| doc/ | design notes and the design review |
