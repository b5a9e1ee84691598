# Comparator recovery in calibration

In calibration the OTA runs open loop with Cc parked on OTAO, and the sign reader in elba_core reads OTAO once a clock period. Each decision drives X1 far from balance, and the next trial code has to pull it back with a current of gm1 times the new overdrive. With the wide M6 of the revised OTA, X1 carries about 11 pF of gate, so a small overdrive after a large opposite one takes longer than a clock period to decide.

A review of the revised OTA planted offset steps at the inverting gate in scratch decks built on elba_core_open in calibration. From -4 mV to +40 uV the sign took 7.4 us to flip at tt and 6.6 us at ss_hot, against the 5 us period at 200 kHz. In the system bench with an offset planted near the code-96 boundary at gain 64, the search skipped code 96 at ss_hot, and the calibrated offset reached -175.6 uV at tt and -225.5 uV at ss_hot with no mismatch. Away from such boundaries the residual stays in its half-LSB window, which is where the locked offset rows land.

## Fix

We now close the Miller switch Scc for the first half of every bit in calibration. With Cc parked on OTAO, Scc then ties X1 to OTAO, so M6 sits as a diode on M7 and X1 starts each decision at the second stage's own trip point instead of the rail the last decision left it on. When CLK falls the switch opens and the first stage has the second half of the period to move X1 a few mV, which the second stage turns into a full swing. The control is one nor2 and one inverter in elba_core (SPLIT = CAL and not CLK), and the OTA's Scc gates moved from CAL and CALB to the new ports SPLIT and SPLITB. The park switches still follow CAL, and no device was added to the OTA.

The comparator bench now repeats the review's case: the trim at mid-scale, the planted input 4 mV to one side of the trip for a whole bit, then 40 uV (a third of an LSB) to the other side from a rising edge. The figure is the time from that edge to the last flip of the sign before the next edge, or 5 us when the sign is still wrong there. The two rows comparator_recovery_up and comparator_recovery_down allow at most 4 us.

| Run | up (us) | down (us) |
|---|---|---|
| before the fix, ss_hot, both rail ends | 5 (wrong sign at the read) | 5 (wrong sign at the read) |
| with the fix, tt | 2.96 | 0.05 |
| with the fix, ss_hot | 3.12 | 0.09 |
| with the fix, ss_cold | 0.21 | 2.59 |
| with the fix, ff_cold | 3.12 | 0.02 |

All runs are `signoff sim signoff/elba.toml comparator --corner C --samples 0`. The rows with the fix ran on the schematic OTA before it was drawn. The first row ran on the drawn OTA's extraction, in a scratch copy of the project with the nor2's CLK input tied to VSS, which gives back the old control (Scc open for the whole of calibration). The longer direction decides about 0.5 us after Scc opens at 2.5 us.

## Decision time at ff_hot

On the extracted OTA at commit 0b58c5e the up direction took 4.80 us at ff_hot with a 0.8 V rail (4.76 us with 1.0 V) against the row's 4 us, while tt gave 3.23 us (`signoff sim signoff/elba.toml comparator --corner C -j 2` at tt and ff_hot). The sign was still right when it was read at 5 us, so the search kept its code, but the margin was 0.2 us.

A scratch copy of the bench that wrote the waveforms at ff_hot shows the cause. While Scc is closed X1 and OTAO sit together at 1.252 V, M6's diode level at 1.98 V and 110 C, which is 0.32 V above the nand2's DC threshold there (table under Attempts). Once Scc opens the second stage is in its linear range, so X1 moves only about 1.4 mV/us against M6's Miller capacitance and OTAO falls at about 0.13 V/us, crossing the threshold 2.3 us after Scc opened. In the other direction OTAO already reads high at the diode level, so that direction is decided at once. The sign reader is therefore slowest where M6's Vsg is smallest, and the effect is a bias of the search towards "OTAO high" for inputs of a few tens of uV at hot, fast corners.

At ss_cold it is the other way round. The diode level (0.64 V at 1.62 V and 0 C in the scratch runs below) sits under the nand2's threshold, so the down direction is the slow one (2.77 us with a 0.8 V rail). The reader's threshold also sets the residual. The search stops where OTAO crosses the threshold while the closed loop balances OTAO at REF, and the nand2's threshold at ss_cold lies 0.21 V under REF, which gives the -17.3 uV of comparator_residual there with a 1.0 V rail (`signoff sim signoff/elba.toml comparator --corner ss_cold -j 2` at commit 0b58c5e). A reader that trips higher therefore helps the up direction at ff_hot and the residual at ss_cold, and costs residual at ff_hot and time in the down direction at ss_cold.

## Attempts

Every attempt changes only the sign reader. The OTA and the Scc drive stay as they are. The switching thresholds below come from a DC sweep of each cell alone at the corner's supply and temperature (scratch deck, OTAO's input swept, the other inputs on VDD).

| Reader, inputs on OTAO | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nand2_1, A (before) | 0.80 V | 0.69 V | 0.75 V | 0.87 V | 0.93 V |
| nand3_1, A | 0.81 V | 0.69 V | 0.75 V | 0.89 V | 0.96 V |
| nand4_1, A | 0.81 V | 0.69 V | 0.76 V | 0.90 V | 0.99 V |
| nand3_1, A and B | 0.88 V | 0.74 V | 0.82 V | 0.99 V | 1.10 V |
| nand4_1, A and B | 0.88 V | 0.74 V | 0.83 V | 1.00 V | 1.12 V |
| nand4_1, A to C | 0.92 V | 0.77 V | 0.86 V | 1.05 V | 1.19 V |

A longer NMOS stack alone hardly moves the threshold. Putting OTAO on two or three of the parallel PMOS moves it up by 0.17 to 0.26 V at ff_hot but only by 0.05 to 0.08 V at ss_cold, which is the kind of tracking the diode level asks for. The remaining inputs go on CAL_I as before, so the reader still stops switching once CAL falls.

The candidates were first compared in a scratch copy of the comparator bench at ff_hot with a 0.8 V rail and at ss_cold with a 1.0 V rail, with all of them hung on OTAO next to the nand2 and their spare inputs on VDD. The nand2 there gave 4.80 us and -17.3 uV, as in the bench. Note that the scratch holds the plant at the nand2's trip, so a reader that trips elsewhere sees the 40 uV step shifted by the difference of the two residuals. That flatters the up direction at ff_hot and costs the down direction at ss_cold a little: for attempt 5 the bench itself gave 3.46 us at ff_hot where the scratch gave 3.28 us.

| Attempt | Reader | ff_hot, 0.8 V rail: up, residual | ss_cold, 1.0 V rail: down, residual | Run |
|---|---|---|---|---|
| 1 | nand3_1, OTAO on A, B and C on CAL_I | 4.51 us, +3.4 uV | 2.77 us, -17.3 uV | scratch comparator |
| 2 | nand4_1, OTAO on A, B to D on CAL_I | 4.27 us, +4.9 uV | 2.77 us, -17.3 uV | scratch comparator |
| 3 | nand4_1, OTAO on A to C, D on CAL_I | 2.61 us, +17.2 uV | 3.43 us, -11.1 uV | scratch comparator |
| 4 | nand4_1, OTAO on A and B, C and D on CAL_I | 3.11 us, +13.0 uV | 3.20 us, -13.2 uV | scratch comparator |
| 5 | nand3_1, OTAO on A and B, C on CAL_I | 3.28 us, +11.7 uV | 3.19 us, -13.2 uV | scratch comparator |

Attempts 1 and 2 miss the row at ff_hot. Attempt 3 meets it with the most margin, but its residual at ff_hot leaves under 3 uV of the 20 uV budget. Attempts 4 and 5 are close, and we took 5, the smaller cell with the smaller residual at ff_hot. It is now the sign reader in elba_core (xsign).

## Results

The comparator bench with the nand3 reader, `signoff sim signoff/elba.toml comparator --corner C -j 2`, on the extracted OTA:

| Corner | Rail | up (us) | down (us) | comparator_residual (uV) | load_term_g8 (uV) |
|---|---|---|---|---|---|
| tt | 0.8 V | 2.59 | 0.24 | -1.3 | -10.0 |
| tt | 1.0 V | 2.59 | 0.23 | -1.4 | 10.1 |
| ss_cold | 0.8 V | 0.20 | 3.15 | -9.8 | -9.5 |
| ss_cold | 1.0 V | 0.14 | 3.13 | -13.2 | 11.0 |
| ss_hot | 0.8 V | 2.80 | 0.23 | -4.7 | -9.7 |
| ss_hot | 1.0 V | 2.80 | 0.22 | -5.2 | 9.9 |
| ff_cold | 0.8 V | 2.63 | 0.07 | 5.1 | -10.7 |
| ff_cold | 1.0 V | 2.63 | 0.07 | 5.3 | 11.1 |
| ff_hot | 0.8 V | 3.46 | 0.05 | 11.7 | -12.1 |
| ff_hot | 1.0 V | 3.44 | 0.05 | 12.0 | 12.7 |

Before the change the same runs gave 3.23 us up at tt and 4.80 us at ff_hot, with -17.3 uV of residual at ss_cold and +1.6 uV at ff_hot. The load term does not see the reader and is unchanged. The slow direction at each corner still starts 2.5 us after the edge, when Scc opens, so the margin left is 0.54 us up at ff_hot and 0.85 us down at ss_cold.

The whole circuit was run with `signoff sim signoff/elba.toml system --corner C --samples 0 -j 2` at the five corners, and the modes and loadcal benches at tt, each with the nand2 (commit 0b58c5e, in a scratch copy of the project) and with the nand3. In the system bench the final code moved only at tt with a 0.8 V rail, from 62 to 63, so the offsets at the other four corners are equal to the last digit. In use the reader is idle and the offset follows the code alone.

| Run | nand2 | nand3 |
|---|---|---|
| system, tt, gain 8, 0.8 V rail | -104.0 uV (code 62) | +43.6 uV (code 63) |
| system, tt, gain 64, 0.8 V rail | -78.5 uV (code 62) | +54.5 uV (code 63) |
| system, tt, 1.0 V rail, worst gain | -52.7 uV (code 62) | -52.7 uV (code 62) |
| system, worst of the other corners | -89.6 uV at ss_hot, gain 8, 0.8 V rail | the same |
| modes, tt (offset_after_rail_ramp) | -52.7 uV (code 62) | +80.3 uV (code 63) |
| loadcal, tt, load at gain 8 | -72.2 uV (code 62) | +75.7 uV (code 63) |
| loadcal, tt, load at gain 64 | -65.0 uV (code 62) | -65.0 uV (code 62) |

offset_calibrated now peaks at -89.6 uV (ss_hot) against its 250 uV, and every other row of these benches holds. The mismatch rows (`--samples 20`) and the crossings were not run with the new reader.
