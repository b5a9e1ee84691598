# Offset that moves with the rail at gain 8

Calibration trims the offset at the rail the part sees at enable, and the rail may then sit anywhere from 0.8 to 1.0 V. Whatever part of the input offset follows the rail is never trimmed. The gain bench measures it as cm_shift_g8_uv: at gain 8, with no drop and the trim held at code 64, the input-referred offset at a 1.0 V rail minus that at 0.8 V, halved, so it is the shift for a rail 0.1 V from REF. The specification's limit is 100 uV at 3 sigma over 20 draws at each corner.

With the OTA drawn, the row missed at ss_cold only: 113.5 uV on the extraction. The 20 draws lie between 71.2 and 102.4 uV about a mean of 88.8 uV with a sigma of 8.2 uV, and the run without draws gives 93.7 uV, so the miss is mostly the mean, not the spread. The other corners gave 25.9 to 45.0 uV without draws.

| Run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| no draws (uV) | 31.9 | 93.7 | 45.0 | 25.9 | 30.4 |
| 3 sigma of 20 draws (uV) | | 113.5 | | | |

The first line is from `signoff sim signoff/elba.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`, the second from `signoff sim signoff/elba.toml gain --corner ss_cold --samples 20 -j 2`, both on commit 0b58c5e with the extracted OTA. Blank cells were not run.

## Where the shift comes from

We split the figure in scratch decks made from signoff's own ss_cold decks (same models, netlists and seeds), which also print the node voltages at both rail ends. In closed loop the OTA's gates settle at a difference equal to its own offset, including what the auxiliary pair injects. Its share of the input-referred offset is 9/8 of that gate difference, and the rest is the network's. The DAC's share was found by driving AUXP and AUXN from ideal sources that follow INN at the voltages of the 0.8 V operating point.

| Source at ss_cold | No draws (uV) | Mean of 20 draws (uV) | Sigma of 20 draws (uV) |
|---|---|---|---|
| OTA, with the auxiliary pair | 71.9 | 69.1 | 5.4 |
| network | 21.8 | 19.7 | 8.1 |
| DAC and its loads | 0.04 | | |
| bias | 0 | | |
| total | 93.7 | 88.8 | 8.2 |

The two shares of the draws correlate at -0.31, so their sigmas do not add in squares. NBIAS, PBIAS and PCAS do not move between the two rail ends (no change in the ten printed digits), so the bias has no share of its own, but its settings set the OTA's share, as shown below.

The network's mean is the drop across the reference switch Sr. Sr carries the network's current of 9.8 uA at ss_cold, with its sign set by the rail's side of REF, and at about 18 ohm it adds that much to the non-inverting string only. The inverting side has no such term, since OUT is sensed at the tap and the force switch Sf is outside the ratio. Shorting Sr in the deck took the figure from 93.7 to 71.9 uV. The network's spread is the ratio mismatch of R1 and the gain-8 segment (see the note "Network ratio term at gain 8").

The OTA's share is the pair's systematic offset changing with the rail. X1 sits at M6's trip point, 632 mV at ss_cold, while the load diode holds MIR at 600 mV, so M1 and M2 run at drain voltages 32 mV apart. Between the rail ends the tail rises by 150 mV and M1's drain-source voltage falls from 0.40 to 0.25 V, where its output conductance grows, so the current that the 32 mV imbalance costs grows with it. Two smaller terms add to this. M6 also carries the network's feedback current, which reverses between the rail ends and moves X1 by 2.3 mV, and M5's output conductance raises the tail current by 4 uA (1.5%), which lands on the mirror in full since the bleeds are fixed, and lowers MIR by 2.3 mV. With the network balanced (attempt 1 below), we removed each term in the deck in turn:

| Deck at ss_cold, no draws | Figure (uV) |
|---|---|
| attempt 1 as it is | 72.3 |
| the network's current into OTAO supplied by an ideal source | 61.9 |
| M5 replaced by an ideal sink of its 0.8 V current | 62.6 |
| both | 52.2 |

So about 10 uV comes from each of the two load terms and 52 uV from the imbalance between X1 and MIR. That imbalance is the lever left outside the OTA. A larger bleed takes current from M3 and M4 and lifts MIR towards X1. With PBIAS lowered by an ideal source in the deck (design of commit 0b58c5e), the figure falls from 93.7 uV to 74.1, 54.5, 36.0 and 26.4 uV for 10, 20, 30 and 40 mV. Moving PCAS by 50 mV either way changed it by less than 5 uV (90.0 and 98.5 uV).

## Attempts

| Attempt | Change | ss_cold, 3 sigma of 20 draws (uV) | Mean, sigma (uV) | Phase margin at gain 8, ss_cold (deg) | Mirror pole ratio, ff_hot |
|---|---|---|---|---|---|
| before | commit 0b58c5e | 113.5 | 88.8, 8.2 | 55.7 | 4.33 |
| 1 | a copy of Sr in each force path, sense moved to its far side | 92.5 | 67.3, 8.4 | 51.4 | 4.96 |
| 2 | attempt 1 with the bleeds at 13.4 times the PBIAS diode (MP0 of 7 fingers) | 71.2 | 44.0, 9.1 | 51.4 | 3.18 |
| 3 | attempt 2 with Sr and its copy at half width | 71.8 | 44.2, 9.2 | 53.3 | 3.05 |
| 4 | attempt 3 with R1 and the first 8 string units in blocks of nine units instead of four | 77.1 (88.0 with `--seed 2`) | 45.0, 10.7 | 51.0 | |

The ss_cold figures are from `signoff sim signoff/elba.toml gain --corner ss_cold --samples 20`, the mean and sigma from the two limits that signoff prints about the draws. Phase margin and mirror pole ratio are from `signoff sim signoff/elba.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`. Attempts 1, 2 and 4 were run in scratch copies of the project.

**Attempt 1.** Each tap gets a copy of Sr, driven by the same SEL and SELB, between the string's tap and a new node KEL. Sf forces KEL and Ss senses OUT there, so both strings now see the switch resistance in series with RF and the ratios stay equal. The gain rises by part of the switch's share of RF: the gain error at gain 8 and ss_cold went from -0.282% to -0.215% without draws. With no draws the figure fell to 21.8 (tt), 72.3 (ss_cold), 29.5 (ss_hot), 19.0 (ff_cold) and 22.4 uV (ff_hot) (`signoff sim signoff/elba.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1`), and the network's share of the mean is gone. It met the row at ss_cold, but by 7.5 uV only, which a second set of draws could take back. The copy's channel, about 3.5 pF by Cox W L, sits on OTAO behind Sf's 100 ohm, and the phase margin at gain 8 fell by 4.2 deg and at gain 64 from 78.9 to 73.0 deg. The mirror pole ratio rose, which we take to be the loop's crossover falling with that load. We did not check it.

**Attempt 2.** MP0, the bleeds' diode in the bias, went from 8 to 7 fingers of 5 um, so the bleeds copy it 13.4 times instead of 11.75. At ss_cold the bleed rises from 90 to 104 uA per side, M3 and M4 carry 57 instead of 72 uA, and MIR rises from 600 to 614 mV. Without draws the figure at the five corners was 20.9 (tt), 50.0 (ss_cold), 24.5 (ss_hot), 19.7 (ff_cold) and 26.0 uV (ff_hot) (scratch decks from the attempt-1 decks with MP0 changed). The cost is M3's gm: at ff_hot it falls by about a third, and the mirror pole ratio with it. We also tried 6 fingers (15.7 times) in decks of commit 0b58c5e, where 7 fingers gave 71.5 uV at ss_cold. Six fingers gave 45.0 uV at ss_cold without draws but 90.2 uV at ff_hot, where M3 is left with a gm of 0.09 mS, so it was not pursued.

**Attempt 3.** Since the copy cancels Sr whatever its size, both were halved to win back phase margin: NMOS 100/0.15 in 5 fingers and PMOS 560/0.35 in 28 fingers, 35 ohm at ss_cold against 18 ohm before (drop over current at a 0.8 V rail in the scratch decks). Without draws at ss_cold the gain error at gain 8 is now -0.184% (-0.282% before), and the full-scale error at gain 8 grew from -0.008% before to -0.037% with attempt 1 and -0.061% now, since the copy's resistance changes as OUT moves from REF to full scale. With the copy at half width and the old bleeds the phase margin at gain 8 was 53.3 deg at ss_cold and the mirror pole ratio 4.71 at ff_hot (`signoff sim signoff/elba.toml loop --corner ss_cold,ff_hot -j 1` in a scratch copy).

**Attempt 4.** With the mean down, the spread is left, and a second set of draws of attempt 3 (below) gave 94.1 uV. To cut the network's ratio mismatch further, every block of R1 and of the gain-8 segment became three series triples in parallel, nine units of area for one of resistance, in a scratch copy. Over the same seeds the OTA's share was unchanged (45.8 uV, sigma 7.2 uV) and the network's sigma went from 8.0 to 7.6 uV only, and from 10.6 to 9.5 uV with `--seed 2` (88.0 uV against 94.1 uV). Area alone would have given two thirds, so most of the network's spread at ss_cold does not come from these units, and we have not found where it does. The extra poly on A and B took the phase margin at gain 8 from 53.3 to 51.0 deg at ss_cold and to 52.4 deg at ff_cold (`signoff sim signoff/elba.toml loop --corner ss_cold,ff_cold -j 1`). It was not committed.

Attempt 3 is the committed design. It meets the row at every corner, and every other row that we ran except comparator_recovery_up, which was open before (tables below). All figures are on the extracted OTA with the other leaves on their schematics.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common_mode_shift_g8, 3 sigma of 20 draws (uV) | 42.5 | 71.8 | 47.6 | 41.3 | 49.1 |
| sigma of the draws (uV) | 9.0 | 9.2 | 9.6 | 9.0 | 9.4 |
| phase_margin_g8 (deg) | 54.9 | 53.3 | 58.2 | 53.9 | 56.6 |
| phase_margin_g64 (deg) | 78.1 | 76.3 | 78.3 | 78.8 | 80.1 |
| mirror_pole_ratio | 5.05 | 5.15 | 4.60 | 4.74 | 3.05 |

Split as before over the same 20 draws at ss_cold, the OTA's share is now 45.8 uV with a sigma of 7.2 uV and the network's -1.7 uV with a sigma of 8.0 uV (correlation -0.27). The run without draws gives 50.3 uV. What is left of the mean is the OTA's, and the network's ratio mismatch now gives about half of the spread.

A second set of draws (`signoff sim signoff/elba.toml gain --corner ss_cold --samples 20 --seed 2 -j 1`) gives 94.1 uV at ss_cold, about a mean of 53.5 uV with a sigma of 13.5 uV. There the network's share has a sigma of 10.6 uV and the OTA's 6.8 uV (correlation 0.17). The row is met, but 20 draws move the figure by more than its margin, and the network's ratio mismatch is now the larger part of that.

Runs: `signoff sim signoff/elba.toml gain --corner ss_cold --samples 20 -j 2`, then the same with `--corner tt,ss_hot,ff_cold,ff_hot`, and `signoff sim signoff/elba.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`. Before the change the loop gave 57.4, 55.7, 60.8, 56.5 and 59.7 deg at gain 8 and a mirror pole ratio of 4.33 at ff_hot in the same order of corners (the loop bench at the five corners in a scratch copy of commit 0b58c5e).

| Row | Limit | Worst of the five corners | Where |
|---|---|---|---|
| gain_error_g8 | within 2.5 % | -0.260 % | ss_cold, 20 draws |
| gain_error_g16 | within 2.5 % | -0.404 % | ss_cold, 20 draws |
| gain_error_g32 | within 2.5 % | -0.603 % | ss_cold, 20 draws |
| gain_error_g64 | within 2.5 % | -0.966 % | ss_cold, 20 draws |
| headroom_pair | at least 0 mV | 150.7 mV | ss_cold |
| headroom_tail | at least 0 mV | 113.8 mV | ss_cold |
| fullscale_error_g8 | within 0.5 % | -0.061 % | ss_cold |
| fullscale_error_g64 | within 0.5 % | -0.084 % | ss_cold |
| offset_calibrated | within 250 uV | -84.1 uV | ss_hot, gain 8, 0.8 V rail |
| offset_calibrated_stretch | within 125 uV (printed) | -84.1 uV | ss_hot, gain 8, 0.8 V rail |
| offset_uncalibrated | reported | -265.0 uV | ff_hot |
| trim_step | at most 160 uV | 149.5 uV | ss_hot |
| trim_range_low, trim_range_high | beyond 6.5 mV | -7.20 mV, 7.00 mV | ff_cold |
| trim_rail_shift | within 70 uV | -21.0 uV | ss_hot |
| input_current_difference | within 1 uA | 0.342 uA | ff_hot, 1.0 V rail |
| enable_to_calibrated | at most 100 us | 59.0 us | every corner |
| supply_power | at most 2 mW at tt | 1.676 mW | tt |
| function | within 7.5 % | -1.97 % | ss_hot, 0.8 V rail |
| bandwidth_g64 | at least 500 kHz | 1008 kHz | ss_hot |
| noise_100k | at most 18 nV/rtHz | 10.78 nV/rtHz (8.73 at tt) | ss_hot |
| noise_integrated | at most 16 uV rms | 7.69 uV rms | ss_hot |
| comparator_residual | within 20 uV | -6.06 uV | tt, 1.0 V rail (tt and ff_hot run) |
| load_term_g8 | within 20 uV | 12.98 uV | ff_hot, 1.0 V rail (tt and ff_hot run) |
| comparator_recovery_down | at most 4 us | 0.05 us | tt (tt and ff_hot run) |
| comparator_recovery_up | at most 4 us | 4.84 us, missed as before | ff_hot, 0.8 V rail (tt and ff_hot run) |

The gain rows are from the gain runs above. The others are from `signoff sim signoff/elba.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`, `signoff sim signoff/elba.toml system --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`, `signoff sim signoff/elba.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1` `signoff sim signoff/elba.toml noise --corner tt,ss_hot -j 1` and `signoff sim signoff/elba.toml comparator --corner ff_hot,tt -j 1`. comparator_recovery_up stays open (review finding F2): it was 4.80 us at ff_hot with a 0.8 V rail and 4.75 us with 1.0 V before, and is 4.84 and 4.79 us now, while tt holds at 3.24 us. The offset rows over draws, the modes and loadcal benches and the crossings were not run. The untrimmed offset is now largest at ff_hot. MIR already sat above X1 there, and the larger bleed lifts it further (1.311 V against X1's 1.254 V at a 0.8 V rail, from 1.275 V, in the scratch decks of attempt 2). The offset stays far inside the trim range.

## What the OTA would need

Even with the bleed raised, the OTA carries most of the mean that is left (44 uV at ss_cold over the draws). The two load terms would need a stiffer tail and a second stage whose trip point does not move with the feedback current, and the rest is the imbalance between X1 and MIR. We tried two changes to the OTA's schematic in scratch copies of the committed design, simulated with `--schematic`, and committed neither. The committed design gives 49.7 uV at ss_cold and 25.9 uV at ff_hot on the schematic without draws, and 88.4 uV at ss_cold over 20 draws (sigma 14.7 uV, against 9.2 uV on the extraction).

| OTA schematic | ss_cold, no draws (uV) | ff_hot, no draws (uV) | ss_cold, 3 sigma of 20 draws (uV) | headroom_pair, ss_cold (mV) | headroom_tail, ss_cold (mV) | phase_margin_g8, ss_cold (deg) | mirror_pole_ratio, ff_hot |
|---|---|---|---|---|---|---|---|
| as drawn | 49.7 | 25.9 | 88.4 | 150.6 | 113.7 | 52.8 | 5.14 |
| M6 at 4000/0.5 in 200 fingers | 21.4 | 24.0 | 59.7 | 129.1 | 113.5 | 53.7 | 4.57 |
| M5 at 1120/8 in 56 fingers | 85.6 | 20.4 | | 152.6 | 100.3 | | |

Runs: `signoff sim signoff/elba.toml gain --corner ss_cold,ff_hot --schematic --samples 0 -j 1`, `signoff sim signoff/elba.toml gain --corner ss_cold --schematic --samples 20 -j 1` and `signoff sim signoff/elba.toml loop --corner ss_cold,ff_hot --schematic -j 1`, each in its scratch copy.

M6 runs at a low current density (about 0.08 uA/um), and a third less width lowers X1 at ss_cold from 632 to 610 mV, next to MIR's 615 mV (scratch decks from the same runs). That takes the mean at ss_cold from 44 to 16 uV over the draws and leaves the pair 129 mV of margin. M6 would be drawn in 200 fingers instead of 300, its block on the right of the core a third shorter, and the core extracted again. It also takes a third of M6's gate capacitance off X1, which should help comparator_recovery_up. We have not run the comparator bench on it, nor the system, trim, noise and ac benches, nor any corner but ss_cold and ff_hot.

Lengthening M5 at the same W/L made ss_cold worse. Its tail current no longer copies the bias diode at L = 4 um, so the operating point moved (the tail lost 13 mV of margin), and the run says nothing about the tail's output conductance alone. A fair test needs the NBIAS diode at the same length, which also sets the M7 and DAC currents. We did not pursue it.
