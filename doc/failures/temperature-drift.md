# Offset that walks with temperature at a held code

ELBA calibrates once, at enable, and then holds its trim code while the die heats or cools anywhere in 0 to 110 C. The drift bench (benches/drift.sp) calibrates at one end of that range with the product's search, one operating point a bit, holds the code and reads the offset at gains 8 and 64 at both ends. Its rows, offset_temperature_moved at the five corners and offset_temperature_moved_mismatch over 20 draws at tt, keep the specification's 250 uV.

On the fourth cut both rows missed. `signoff sim signoff/elba.toml drift --samples 20` on commit be55b54 (extracted OTA, rest schematic) gave -296.7 uV at ss with a 1.0 V rail, calibrated at 0 C and read at 110 C at gain 8, and -526.1 uV worst of the 40 draws at tt. Calibrated at 0 C and read at 110 C at gain 8 with a 0.8 V rail, the draws at tt spread with a sigma of 191 uV.

## Causes

Two terms moved the offset at a held code, and both came from the load.

- The bleeds MB1 and MB2 copy MP0 in the bias, and the copy drifted from 10.9 to 12.5 times over 0 to 110 C. MP0 sat at its full Vsg while the bleeds had 0.25 to 0.35 V across them, and MP0's 5 um fingers fell in another model bin than the bleeds' 11.75 um ones. Since M3 carries the pair's current less the bleed, its current fell from 52.0 to 37.2 uA (tt, schematic OTA), and with it M3's share of the input offset. A 1 mV shift planted at M3's gate moved the offset by 319 uV at 0 C and 223 uV at 110 C. With M3's Vt sigma of 1.24 mV (5.856 mV um over the root of 22.5 um2) that change alone is about 170 uV of drift sigma, which is the spread the draws showed. The bleed's own share moved from 0.51 to 0.57 and adds about 30 uV.
- X1 sits at M6's Vsg and MIR at M4's, so the pair's drains part by X1 - MIR, and that gap moved from +1.8 to -24.3 mV (tt). M4's falling current was part of it. The rest is the difference between M4 (L = 0.25 um) and M6 (L = 0.5 um, a third of M4's current density), whose Vsg move differently with temperature. The offset at a held code moved by 166 uV over the same range, about 6.4 uV for each mV of gap.

## Attempts

Each attempt was run on copies of the schematic netlists outside the repository, with `signoff sim` and a configuration that pointed the cells at them (`--schematic`, tt unless stated). The drift is the offset at gain 64 and code 64, read at 110 C less that at 0 C. The weights are the offset moved by 1 mV planted at one device's gate, at 0 C and at 110 C.

| Attempt | Change | M3 current, 0 / 110 C (uA) | X1 - MIR, 0 / 110 C (mV) | Drift (uV) | M3 weight | Bleed weight | Other rows |
|---|---|---|---|---|---|---|---|
| before | | 52.0 / 37.2 | +1.8 / -24.3 | -166 | 0.319 / 0.223 | 0.510 / 0.571 | |
| 1 | MP0's drain moved behind MCB, a copy of the cascode MC3 on PCAS, so MP0 sees the bleeds' Vsd | 45.9 / 33.1 | -5.8 / -33.0 | -171 | 0.286 / 0.201 | 0.531 / 0.584 | |
| 2 | MP0 with the bleeds' 11.75 um fingers (3 of them) | 27.3 / 27.3 | -36.4 / -47.7 | -62 | 0.177 / 0.168 | 0.592 / 0.604 | |
| 3 | as 2 with 37 bleed fingers, and M6 a copy of M4 (1000 / 0.25 um, M4's current density) | 37.5 / 37.6 | +10.0 / +8.5 | -15 | 0.236 / 0.224 | 0.540 / 0.550 | comparator_residual 49.7 uV at ff_hot |
| 4 | as 3 with M3, M4 at 90 / 0.5 um and M6 at 1100 / 0.5 um, equal densities | | +3.0 / +3.1 | -3 | 0.236 / 0.227 | 0.549 / 0.560 | mirror_pole_ratio 0.51 at ss_cold |
| 5 | as 2 with MN1 at two units and MP0 at 7 fingers (bleed 5.7 times MP0), M3 and M4 at 67.5 / 0.25 um, M6 as before | 47.3 / 47.3 | +12.8 / +16.1 | +13 | 0.282 / 0.267 | 0.529 / 0.540 | common_mode_shift_g8 117.1 uV at ss_cold, extracted |
| 6 | as 5 with M3 and M4 back at 90 / 0.25 um | 47.3 / 47.3 | -4.7 / -6.6 | -12 | | | none |

Attempt 1 showed that the Vsd was not the whole copy error: the ratio still moved from 11.5 to 12.9, because the two devices' fingers lie in different bins of the kit's models. With equal fingers (attempt 2) the copy held within 0.6 % and the load's weight within 5 %, but the gap still moved by 11 mV and left a drift of -62 uV. Attempt 3 matched M6 to M4 in length and density, and the gap held within 1.6 mV. At L = 0.25 um, though, M6's output resistance cost the second stage about 10 dB (the OTA's gain at 1 kHz with the gain-64 network fell from 82.5 to 71.6 dB at ff_hot), and comparator_residual went to 49.7 uV against its 20 uV (comparator bench at tt, ss_cold and ff_hot). Attempt 4 kept the length at 0.5 um for both, which raised M4's Vsg, lowered MIR and X1 by about 120 mV, and took the pair's headroom at ss_cold with a 1.0 V rail (mirror_pole_ratio 0.51, comparator_residual -38.0 uV, load_term_g8 29.7 uV).

Attempts 5 and 6 keep M6 and use the two differences against each other. At one current density an L = 0.5 um device needs about 19 mV more Vsg over an L = 0.25 um one at 110 C than at 0 C (a kit pfet_01v8 alone), while a denser device gains n Ut ln(ratio) with temperature. Attempt 5 ran M4 at 4.6 times M6's density, which balances the two: over the bleed share and M4's width (scratch sweeps at tt, ss_cold and ff_cold) the gap stayed within 4.4 mV at each corner at 0, 27 and 110 C, the offset's drift within 13 uV, and the M3 weight moved by 0.015 instead of 0.096, about 30 uV of drift sigma with M3's Vt sigma of 1.43 mV at 16.9 um2. Every schematic row was met at the five corners. On the drawn core the drift rows gave 63.9 uV at worst without draws and -106.2 uV over the 40 draws, but the whole sign-off run missed common_mode_shift_g8 at ss_cold with 117.1 uV (3 sigma of 20 draws, limit 100). The denser M4 raised X1 - MIR at ss_cold to +23 mV, and at the 1.0 V rail the pair's drains have the least room there, so the offset moved more with the rail (failure note on the common-mode shift). The nominal shift at ss_cold on the schematic was 62.6 uV, against 49.8 uV before.

Attempt 6 keeps M3 and M4 as drawn (90 / 0.25 um, 3.4 times M6's density), which leaves the OTA unchanged and takes the fix into the bias alone. The balance is less exact: the gap moves by 2.8 mV at tt, 1.8 mV at ss and 5.5 mV at ff from 0 to 110 C, and the offset at a held code by -12, -10 and -33 uV. The gap at ss_cold is +5.9 mV, and the nominal common-mode shift there 35.3 uV.

## On the drawn core

The design takes attempt 6. Its OTA is the drawn one, and `signoff sim signoff/elba.toml drift --samples 20` on the extraction gave 127.4 uV at worst without draws (ff, 1.0 V rail, calibrated at 110 C and read at 0 C, gain 8) and 135.2 uV worst of the 40 draws at tt. `signoff sim signoff/elba.toml gain --corner ss_cold --samples 20` gave common_mode_shift_g8 at 85.5 uV (mean 33.6 uV and sigma 17.3 uV over the 20 draws). The whole `signoff run signoff/elba.toml` on this design then met every row that has a bench, with mirror_pole_ratio at 4.55 at worst (3.05 before, at ff_hot), since M3 no longer loses a third of its current when hot. In that run the drift bench's search, one operating point a bit with CLK low, found the whole-circuit search's code (system bench, gain 64) at seven of the eight cold and hot corner and rail cases, and one code higher at ff_hot with a 1.0 V rail (65 against 64).
