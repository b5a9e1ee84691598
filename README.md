# ELBA

ELBA is a low-noise programmable-gain amplifier for on-die current telemetry on SKY130. It reads the millivolt drop across a current shunt in a 0.8 to 1.0 V core rail, amplifies it by 8, 16, 32 or 64 around a 0.9 V reference, and drives a 1.8 V ADC. At every enable it trims its own input offset: the loop opens, the OTA becomes a comparator, and a successive-approximation search sets a 7-bit current DAC that steers an auxiliary input pair.

The amplifier is a resistive difference amplifier of res_high_po units around a two-stage Miller OTA. The OTA has an nfet_01v8_lvt input pair, a standard-Vt pfet mirror under a low-voltage lvt cascode, lvt bleed sources that feed the cascode's sources, and a wide standard-Vt second stage. The bleeds mirror a diode in the bias that sits behind a replica of the cascode, so their current keeps its ratio at every temperature and the mirror keeps its share of the pair's current. The calibration found at enable therefore holds when the junction moves anywhere in 0 to 110 C afterwards. The feedback taps are Kelvin connected, so the tap switches stay out of the gain. The calibration logic is SystemVerilog, run in ngspice through d_cosim with Icarus.

This is the fifth cut. Every row of the specification that has a bench is met, and the two rows of the trim DAC's reference loop (its phase margin and its start-up) have no bench yet and stand in signoff/pending. The OTA core is drawn in Magic in common centroid, clean in both of the kit's DRC decks and matched by LVS, and every bench of the whole circuit simulates its extraction at every corner, both rail ends and over its draws. The trim DAC, the feedback network and the bias stay schematic. A real-number SystemVerilog model of gain, offset, trim DAC and noise takes its parameters from block runs at each corner and agrees with the transistors on the final calibration code. elba_cal has its own testbench and reset test around the model, and goes through the stock OpenROAD flow on sky130hd. doc/datasheet.md is the datasheet, with the noise budget by device.

![OTA core as drawn](doc/plots/ota_layout.png)

The picture shows the OTA core (242 by 199 um): the input pair array with its tails at the lower left, the load in its N-well above it, and M6, M7 and the four Cc units on the right. doc/layout.md describes the floorplan and the matching.

## Block diagram

```
           R1p               RFp string, taps 8/16/32/64         Sr[k]
 INP ──1Ω──/\/\/──+──────────/\/\/──────────────────────────── switches ── REF (0.9 V)
                  B ── Sb (on in use) ──┐
                                        BG ── OTA +       Cc + Rz, Scc open in CAL while CLK is low (Rz/Cc node parked on OTAO)
                  A ── Sca (on in CAL) ─┘     OTA ── OTAO ──┬── Sf[k] force, open in CAL ──> KEL k
                  A ───────────────────────── OTA -         └── nand3_1 (A, B = OTAO, C = CAL) ── SIGN_N ──> elba_cal
 INN ──1Ω──/\/\/──+──────────/\/\/ RFn string ── tap k ── Sm[k] (copy of Sr[k]) ── KEL k ── Ss[k] sense ── OUT ──> ADC, 2 pF
           R1n
 TRIM[6:0], CAL ──> PMOS current DAC (127.5 units, own diode, unit current from Vgs over load-type resistors) ──> Rd loads to INN,
                      replica sink of the DAC total ──> aux pair (about gm1/7)
 IBIAS ──> bias mirror ──> OTA tails, bleed, cascode bias PCAS, second stage, DAC
 CLK 200 kHz, EN ──> elba_cal (SAR) ──> CAL, TRIM[6:0], READY
```

No switch carries DC current into an OTA gate. Sm[k] is a copy of the reference switch Sr[k] in the force path, so both halves of the network see the same switch resistance and its drop stays out of the offset when the rail moves. In use, Sb ties the positive gate BG to node B. In calibration Sb opens, every Sf opens, and Sca ties BG to A, so both gates sit on the same node while the shunt may still carry its full current. During the first half of every clock period in calibration Scc closes, which ties X1 to OTAO through the parked Rz/Cc node, so every decision starts at the second stage's trip point and none depends on the one before. The DAC's load resistors return to INN, so the auxiliary pair's common mode follows the rail as the main pair's does, and a trim set at one rail end holds at the other.

## Pins

The top level is `.subckt elba VDD VSS INP INN REF OUT IBIAS CLK EN G1 G0 READY`.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| INP, INN | analog in | shunt sense lines, common mode 0.8 to 1.0 V, drop within 8 mV at gain 64 (64 mV at gain 8) |
| REF | analog in | 0.9 V output reference |
| OUT | analog out | REF + G (INP - INN), into the ADC (2 pF) |
| IBIAS | analog in | 10 uA sunk by the bias mirror, from outside |
| CLK | digital in | 200 kHz calibration clock |
| EN | digital in | enable: a rising edge starts calibration and any low pulse restarts it |
| G1, G0 | digital in | gain 8, 16, 32, 64 (00 to 11) |
| READY | digital out | calibration done, output valid |

EN must be held low until VDD and the core rail are in range, and raised only then. The calibration logic has no power-on reset, so with EN tied high at power-up its flops can come up in the finished state and report READY with an untrimmed code. The bias has no start-up circuit of its own because IBIAS comes from outside; the system bench shows the start from an EN step.

Changing G needs no new calibration. Calibration takes 12 clock cycles, and READY rises about 59 us after EN at 200 kHz.

## Results

<!-- results table: generated by elba/results_table.py, do not edit by hand -->
Figures from the sign-off run of commit a9dc8ad (signoff run signoff/elba.toml in the working copy, SIGNOFF OPEN with the trim DAC loop's two rows pending, 2026-12-26).

| Row | Limit | At tt | Worst | Where | From | State |
|---|---|---|---|---|---|---|
| noise_100k | at most 18 nV/rtHz | 8.721 nV/rtHz | 10.84 nV/rtHz | ss_hot, worst of 5 | extracted elba_ota, rest schematic | met |
| noise_integrated | at most 16 uV rms | 6.237 uV rms | 7.735 uV rms | ss_hot, worst of 5 | extracted elba_ota, rest schematic | met |
| noise_1k | at most 50 nV/rtHz | 28.27 nV/rtHz | 32.31 nV/rtHz | ss_hot, worst of 5 | extracted elba_ota, rest schematic | stretch, printed |
| offset_calibrated | at least -250, at most 250 uV | 57.67 uV | -59.6 uV | ff_cold gain=8 vrail=0.8, worst of 20 | extracted elba_ota, rest schematic | met |
| offset_calibrated_mismatch | at least -250, at most 250 uV | -79.62 uV | -79.62 uV | tt gain=8 vrail=0.8 sample 15, worst of 80 | extracted elba_ota, rest schematic | met |
| offset_calibrated_stretch | at least -125, at most 125 uV | 57.67 uV | -59.6 uV | ff_cold gain=8 vrail=0.8, worst of 20 | extracted elba_ota, rest schematic | stretch, printed |
| offset_uncalibrated | reported | 71.47 uV | 166.6 uV | ss_hot, worst of 5 | extracted elba_ota, rest schematic | reported |
| offset_uncalibrated_sigma | reported | 490.4 uV | 490.4 uV | tt, sigma of 20 samples | extracted elba_ota, rest schematic | reported |
| gain_error_g8 | at least -2.5, at most 2.5 % | -0.3019 % | -0.3577 % | ss_cold sample 8, worst of 100 | extracted elba_ota, rest schematic | met |
| gain_error_g16 | at least -2.5, at most 2.5 % | -0.4677 % | -0.5214 % | ss_cold sample 8, worst of 100 | extracted elba_ota, rest schematic | met |
| gain_error_g32 | at least -2.5, at most 2.5 % | -0.5455 % | -0.6761 % | ss_cold sample 8, worst of 100 | extracted elba_ota, rest schematic | met |
| gain_error_g64 | at least -2.5, at most 2.5 % | -0.7923 % | -1.071 % | ss_cold sample 8, worst of 100 | extracted elba_ota, rest schematic | met |
| bandwidth_g64 | at least 500 kHz | 1282 kHz | 1009 kHz | ss_hot, worst of 5 | extracted elba_ota, rest schematic | met |
| phase_margin_g8 | at least 50 deg | 55.01 deg | 53.33 deg | ss_cold, worst of 5 | extracted elba_ota, rest schematic | met |
| phase_margin_g64 | at least 50 deg | 78.02 deg | 76.2 deg | ss_cold, worst of 5 | extracted elba_ota, rest schematic | met |
| mirror_pole_ratio | at least 2 | 5.044 | 4.553 | ss_cold, worst of 5 | extracted elba_ota, rest schematic | met |
| trimdac_loop_phase_margin | at least 50 deg | not run |  |  | no bench yet | pending |
| trimdac_startup | at most 15 us | not run |  |  | no bench yet | pending |
| enable_to_calibrated | at most 100 us | 59 us | 59 us | ss_cold vrail=1.0, worst of 10 | extracted elba_ota, rest schematic | met |
| supply_power | at most 2 mW | 1.752 mW | 1.752 mW | tt | extracted elba_ota, rest schematic | met |
| function_typical | at least -7.5, at most 7.5 % | -1.68 % | -1.68 % | tt | extracted elba_ota, rest schematic | met |
| function | at least -7.5, at most 7.5 % | -1.499 % | -1.886 % | ss_cold vrail=1.0, worst of 10 | extracted elba_ota, rest schematic | met |
| model_agreement | at most 1 codes | 1 codes | 1 codes | tt, worst of 5 | model against extracted elba_ota, rest schematic | met |
| logic_bench | at most 0 | 0 | 0 | tt | RTL and model in Icarus | met |
| logic_reset | at most 0 | 0 | 0 | tt | RTL and model in Icarus | met |
| flow_setup_slow | at least 0 ns | 3997 ns | 3997 ns | tt | routed elba_cal, sky130hd | met |
| flow_setup_fast | at least 0 ns | 3999 ns | 3999 ns | tt | routed elba_cal, sky130hd | met |
| flow_hold_slow | at least 0 ns | 0.8791 ns | 0.8791 ns | tt | routed elba_cal, sky130hd | met |
| flow_hold_fast | at least 0 ns | 0.1145 ns | 0.1145 ns | tt | routed elba_cal, sky130hd | met |
| flow_route_violations | at most 0 | 0 | 0 | tt | routed elba_cal, sky130hd | met |
| offset_after_rail_ramp (own) | at least -250, at most 250 uV | 81.24 uV | 81.24 uV | tt | extracted elba_ota, rest schematic | met |
| reading_error_g8_after_gain_change (own) | at least -7.5, at most 7.5 % | 0.1652 % | 0.1652 % | tt | extracted elba_ota, rest schematic | met |
| offset_temperature_moved (own) | at least -250, at most 250 uV | 92.09 uV | 127.4 uV | ff_cold vrail=1.0, worst of 10 | extracted elba_ota, rest schematic | met |
| offset_temperature_moved_mismatch (own) | at least -250, at most 250 uV | 135.2 uV | 135.2 uV | tt vrail=0.8 sample 2, worst of 40 | extracted elba_ota, rest schematic | met |
| offset_calibrated_under_drop (own) | at least -250, at most 250 uV | -62.52 uV | -62.52 uV | tt loadgain=8, worst of 2 | extracted elba_ota, rest schematic | met |
| settling_fullscale_rise (own) | at most 2 us | 0.7042 us | 0.9445 us | ss_hot, worst of 5 | extracted elba_ota, rest schematic | met |
| settling_fullscale_fall (own) | at most 2 us | 0.7296 us | 0.9433 us | ss_hot, worst of 5 | extracted elba_ota, rest schematic | met |
| trim_step (own) | at least 0, at most 160 uV | 124.1 uV | 127.4 uV | ff_cold, worst of 5 | extracted elba_ota, rest schematic | met |
| trim_range_low (own) | at most -6.5 mV | -7.878 mV | -7.489 mV | ss_hot, worst of 5 | extracted elba_ota, rest schematic | met |
| trim_range_high (own) | at least 6.5 mV | 7.88 mV | 7.683 mV | ss_hot, worst of 5 | extracted elba_ota, rest schematic | met |
| comparator_residual (own) | at least -20, at most 20 uV | -1.354 uV | -13.18 uV | ss_cold vrail=1.0, worst of 10 | extracted elba_ota, rest schematic | met |
| comparator_recovery_up (own) | at most 4 us | 2.588 us | 3.458 us | ff_hot vrail=0.8, worst of 10 | extracted elba_ota, rest schematic | met |
| comparator_recovery_down (own) | at most 4 us | 0.2222 us | 3.154 us | ss_cold vrail=0.8, worst of 10 | extracted elba_ota, rest schematic | met |
| load_term_g8 (own) | at least -20, at most 20 uV | 10.29 uV | 12.78 uV | ff_hot vrail=1.0, worst of 10 | extracted elba_ota, rest schematic | met |
| trim_rail_shift (own) | at least -70, at most 70 uV | -1.35 uV | -8.56 uV | ff_hot, worst of 5 | extracted elba_ota, rest schematic | met |
| headroom_pair (own) | at least 0 mV | 368 mV | 150.9 mV | ss_cold, worst of 5 | extracted elba_ota, rest schematic | met |
| headroom_tail (own) | at least 0 mV | 134.1 mV | 113.8 mV | ss_cold, worst of 5 | extracted elba_ota, rest schematic | met |
| fullscale_error_g8 (own) | at least -0.5, at most 0.5 % | -0.05514 % | -0.06224 % | ss_cold, worst of 5 | extracted elba_ota, rest schematic | met |
| fullscale_error_g64 (own) | at least -0.5, at most 0.5 % | -0.02811 % | -0.08021 % | ss_cold, worst of 5 | extracted elba_ota, rest schematic | met |
| common_mode_shift_g8 (own) | at least -100, at most 100 uV | 62.62 uV | 85.52 uV | ss_cold, 3sigma of 20 samples, worst of 10 | extracted elba_ota, rest schematic | met |
| input_current_difference (own) | at least -1, at most 1 uA | -0.134 uA | -0.1734 uA | ss_cold vrail=0.8, worst of 10 | extracted elba_ota, rest schematic | met |
| trim_step_mid (own) | at least 0, at most 160 uV | 141.8 uV | 144.3 uV | ss_cold sample 13, worst of 100 | extracted elba_ota, rest schematic | met |
<!-- end of results table -->

The transistor figures come from the extracted OTA core with the trim DAC, the network and the bias on their schematics ("extracted elba_ota, rest schematic"). model_agreement compares the real-number model with the same netlists, the logic rows run the RTL and the model in Icarus, and the flow rows time the routed elba_cal. `make results LABEL=...` rewrites the table from the last sign-off run. The OTA's own configuration gave 5.78 to 7.87 nV/rtHz at 100 kHz for the extracted OTA alone in the sign-off run of commit a9dc8ad (ota_noise, at most 18, worst at ss_hot), with no DRC error and an LVS match. doc/design_review.rst compares the rows that see the OTA with their schematic figures before the layout, and doc/datasheet.md gives every figure with its minimum, typical and maximum and the noise budget by device (main pair 4.79, load 3.85, auxiliary pair with the DAC 1.94 and resistors 5.82 nV/rtHz of the 8.72 at 100 kHz and tt).

The sign-off run of commit a9dc8ad (`signoff run` of both configurations in the working copy) ended as below. elba is open, not signed off, because of the trim DAC loop's two rows, and no release can be cut while they stand.

```
SIGNOFF OPEN elba (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS elba_ota: 6 passed; not applicable: lef, rebuilt, goals
```

The crossings of the specification's ranges (slow and cold at the high supply, fast and hot at the low supply, the passives against the transistors, and low supply and cold with a 1.0 V rail) are run outside CI by `make crossings`, which writes every figure, misses too, to doc/crossings.md. Its last run (commit 9a79b5e, the circuit of the table's run, with the extracted OTA) met every row at all eight crossings, the drift rows with them. The tightest were phase_margin_g8 at 52.3 deg and the mirror pole ratio at 4.04 (both ss, 0 C, 1.62 V, low passives), comparator_recovery_up at 3.46 us (ff, 110 C, 1.98 V, high passives), load_term_g8 at 15.8 uV (ff, 0 C, 1.62 V, low passives, 1.0 V rail) and offset_temperature_moved at 118.0 uV (ff, 1.98 V, high passives).

Four planted faults are applied to copies by `signoff run`, and each is caught. A gain-8 tap one unit late makes gain 8 read 12.5 % high in the modes run (reading_error_g8_after_gain_change). The DAC's MSB drawn with bit 5's 32 units moves the model's bit 6 weight and shrinks the trim range below 6.5 mV (trim_range_high). The search register clocked on the falling edge decides each bit before the comparator has settled, and the logic bench counts the failures (logic_bench). The layout fault wires the drain of one unit of M1 to the MIR track, and LVS catches it in the OTA's own configuration. The fault that the plan first named for the network, OUT sensed on the OTA side of Sf, moves the gain rows by only about 1 % and is not caught; doc/failures has the runs.

## Use

Two commands set up and check a fresh machine from a clone:

```
make demo    # netlists, builds the logic, runs the whole circuit at tt: code, time to READY, offset, output
make test    # pytest on the measurements and the logic, then the whole sign-off of both configurations
```

`make test` ends with `signoff run signoff/elba.toml` and `signoff run signoff/elba_ota.toml`. The second configuration holds the drawn OTA alone: DRC, LVS, its extraction, its own noise row and the layout's planted fault. `make layout` draws the OTA (build/layout/elba_ota.gds), has signoff extract it, and merges the extraction's parallel fingers for the benches (doc/layout.md). `make layout-plot` redraws the picture above from the GDS with KLayout's Python module ($PYTHON_EXE). signoff is a tool the project needs; it is installed on the design machines and is not part of this repository. Only a last line of SIGNOFF PASS is signed off. While items stand in signoff/pending a run ends in SIGNOFF OPEN, which is not a sign-off. The list holds the trim DAC loop's two rows now.

On 8 cores the sign-off run of commit a9dc8ad took 1406 s for elba's rows and 35 s for the OTA's own configuration. The comparator bench is the longest: each of its ten runs took 2 to 11 minutes, since its fine DC sweeps of the open-loop comparator need hundreds of Newton iterations a point. A whole-circuit run on the extracted OTA takes about 15 core-seconds (106 core-seconds for the seven system runs of `signoff sim signoff/elba.toml system --corner tt --samples 0 -j 7` at commit 4931909), a drift run about 13, the model bench about 46 s a corner and the flow about a minute.

The other tools are ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with its flow scripts ($FLOW_HOME) and the SKY130 kit under $PDK_ROOT. Python needs numpy, scipy, pytest and matplotlib (requirements.txt; matplotlib only for the plots). `.ci/run` installs them into a venv of its own and runs `make test`.

Longer runs are make targets outside CI, each writing its results, misses too, into doc/:

| Target | What it runs | Output |
|---|---|---|
| `make flow` | elba_cal through the stock OpenROAD flow on sky130hd, slack at the slow and fast corners | build/flow |
| `make system-gate` | the system bench at tt with the routed elba_cal in place of its RTL | doc/system_gate.md |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges | doc/crossings.md |
| `make model-run`, then `make model-linearity model-noise model-calibration` | the model's transfer, a long noise record and calibration statistics, with the model bench's parameters at tt | doc/model_records.md |
| `make datasheet LABEL=...` | the datasheet's tables and plots from the last sign-off run | doc/datasheet.md, doc/plots |

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and the scripts that type them out |
| spice/ | elba_core and elba, hand-written |
| rtl/ | elba_cal, its co-simulation wrapper and the real-number model |
| benches/ | ngspice decks and fixtures, the logic's testbenches and the model's records |
| elba/ | noise integration, offset extraction, the bench post-processors, the model and logic benches, and the generators of the results table, the datasheet and the model's records |
| tests/ | pytest, with own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| sweeps/ | the crossings of the specification's ranges and the system run on the routed logic, outside CI |
| layout/ | the Magic script that draws the OTA core |
| flow/ | the OpenROAD flow configuration, constraints and timing script of elba_cal |
| doc/ | datasheet, layout notes, design review, model records and failure notes |
