# Trim step at the major carry

The search's largest step is the major carry, from code 63 to 64, where bit 6 (64 units) replaces bits 0 to 5 (63 units). The trim bench prints it as trim_step_mid_uv, the input-referred offset at code 64 minus that at code 63, and it must stay within the trim step's bounds of 0 to 160 uV.

In the first cut it did not. Over 20 draws at tt the step ran from 101.5 to 185.9 uV (sigma 24.0 uV), and at the slow corners it was over 160 uV with no mismatch at all (173.8 uV at ss_hot, 167.5 at ss_cold). Two causes added up:

- The units were pfet_01v8_lvt of 1 by 6 um. The lvt device has about twice the Vt mismatch of the standard one, and 6 um2 a unit left about 2.4% of current mismatch per unit.
- The kit shifts Vt at a process corner by an amount that depends on a device's total width. With every bit one device of 2^i fingers, bit 0 (1 um) and bit 6 (64 um) got Vt shifts 5.5 mV apart at ss, so the small bits lost about 2.4% of their current against the large ones and the carry grew.

The step at the centre is also larger than the average step, because the auxiliary pair compresses towards the ends of the range. At ss_hot the local slope is 155 uV a code at the centre and 88 to 123 uV at the ends (scratch deck stepping the code at ss_hot). That part lies in the OTA.

| Attempt | Change | tt, 20 draws (uV) | ss_hot | ss_cold | Range at ff_cold (mV) |
|---|---|---|---|---|---|
| first cut | lvt units, 1 by 6 um, 19-unit diode on one NBIAS copy | 101.5 to 185.9, sigma 24.0 | 173.8 | 167.5 | -6.78, +6.91 |
| 1 | standard-Vt units, 2 by 12 um | 110.3 to 149.6, sigma 12.4 | 159.7 | 149.6 | -6.60, +6.74 |
| 2 | units at L = 16 um | 113.9 to 145.5, sigma 9.7 | 158.4 | 148.1 | -6.59, +6.73 |
| 3 | 37-unit diode on two NBIAS copies, 0.54 uA a unit | 117.0 to 149.0, sigma 9.8 | 162.7 | 152.2 | -6.74, +6.87 |

Figures are from `signoff sim signoff/elba.toml trim` with `--samples 20` at tt and `--samples 0` at the other corners, each at its own rail. The standard-Vt units halve the Vt mismatch and see a far smaller width-dependent shift (0.9 mV between bits 0 and 6 at ss_cold). In the first cut the lvt diode left PDAC high, and the NBIAS copy's channel-length modulation gave the DAC about 3% more current than its ratio at the fast corners. The standard-Vt diode needs up to 1.39 V of Vsg (PDAC at 0.23 V at ss_cold), so that extra current is gone and the range at ff_cold fell to 6.59 mV against the 6.5 mV row. Attempt 3 restores the unit current to the first cut's 0.53 uA at tt with two NBIAS copies and a 37-unit diode (10 uA more supply current).

The design keeps attempt 3. At tt every one of the 20 draws is inside 0 to 160 uV. At ss_hot the nominal step is 162.7 uV, over the bound, and it comes from the auxiliary pair's compression at the high-resistance corner, since the average step there is 140.9 uV. That case is not met. A smaller LSB would cost the range at ff_cold (107 uV average step there), so the fix has to come from a more linear auxiliary pair.

The trim's rail shift improved with the longer units: -10.9 uV at tt and -31.7 uV at ss_hot, against -21.1 and -57.4 uV in the first cut (trim bench, same runs).

## With the revised OTA

The auxiliary pair now runs narrow and dense (27/3 on a 52.5 uA tail), which keeps it linear over the DAC's swing, and the nominal step at ss_hot fell to 157.6 uV. The row now runs over 20 draws at every corner. `signoff sim signoff/elba.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20` gives 155.9 uV at worst at tt, but 180.5 uV at ss_hot and 177.1 uV at ss_cold, with 11 of the 100 draws over 160 uV. The carry's own mismatch has a sigma of 8 to 12 uV (10.2 uV at ss_hot, mean 156.1 uV), so a nominal step near 158 uV leaves no room for it.

That left the row open in signoff/pending. The DAC's swing follows the resistor corner while gm_aux/gm1 does not, so the step is largest at hot, high-resistance corners and smallest at cold, low-resistance ones, where the range is only 3 % over its 6.5 mV. A smaller step everywhere would cost that range. The fix has to narrow the spread of the step across corners, or cut the carry's mismatch with larger units or thermometer-coded top bits.

## On the drawn core

With the OTA extracted the carry got worse: 173.1 uV at ss_hot (sample 3), with 12 of the 100 draws at the five corners over 160 uV, in the whole sign-off run of commit 0b58c5e. `signoff sim signoff/elba.toml trim --corner tt,ss_hot --samples 20` on that commit gives the same 173.1 uV, with a mean of 160.2 uV and a sigma of 7.3 uV at ss_hot (8 of 20 draws over) and a worst of 148.2 uV at tt. Without draws (`--samples 0`, five corners) the figures were:

| Corner | trim_step (uV) | Carry step (uV) | Range (mV) |
|---|---|---|---|
| tt | 129.0 | 133.1 | -8.06, +8.32 |
| ss_cold | 140.6 | 150.9 | -8.68, +9.17 |
| ss_hot | 149.3 | 157.8 | -9.29, +9.67 |
| ff_cold | 111.4 | 111.1 | -7.06, +7.10 |
| ff_hot | 117.5 | 116.7 | -7.56, +7.36 |

A scratch deck on the same corners split the step at code 64 into its factors. The load's resistance (AUXP minus AUXN over the unit current) was 1.141, 1.204, 0.830 and 0.883 times its tt value at ss_cold, ss_hot, ff_cold and ff_hot. gm_aux/gm1 stayed between 0.125 and 0.129 and the unit current between 0.521 and 0.543 uA. The carry step divided by that resistance ratio came to 131 to 134 uV at every corner, so the spread of the step is the resistor's corner and nothing else. Its 1.45 to 1 spread between ss_hot and ff_cold is what leaves no room between the 160 uV bound at one end and the range at the other.

## Attempt 1: a reference current from Vgs over the load's resistor

If the unit current is a voltage over a resistor of the load's own kind, the load turns it back into a fixed share of that voltage and the resistor corner drops out of the step. The DAC's reference now comes from a small loop inside elba_trimdac. MG (nfet_01v8, 4/4) carries about 8 uA, and the follower MGF drives the top of a string of 46 load units (RG1 to RG46, 46 kOhm) until the string sits at MG's Vgs, about 0.81 V. The follower's current, about 17.5 uA at tt, flows in the lvt diode MGP (480/4), whose copies feed MG (MGL, half) and the DAC (MGO, half, into MGN). MF mirrors MGN twice into the 37-unit diode MD as before, so the units, the half unit and the replica sink are unchanged.

MG's density was chosen on a scratch deck of nfet_01v8 diodes at 9.5 uA and L = 4 um over the five corners. Its Vgs spreads by 1.048 to 1 over the corners at W = 3 um and by 1.064 at W = 4 um, against 1.093 at W = 8 um and 1.13 for NBIAS itself (20/4 at 10 uA), which sit further below the zero-TC point. With the lvt PMOS mirrors at L = 1 um the step still spread by 1.19, because MGO and MGP sat at very different Vsd; at L = 4 um the product of unit current and load resistance stays within 3 % over the corners.

The loop has a zero-current state. MGS (1 uA from NBIAS) starts it, and MGE pulls LOOP low while EN is low, so the loop is off with the rest of the bias and starts again at every enable. The DAC got the port ENB for it, driven from elba_core's EN inverter. MGC, a 400 um2 gate capacitor on LOOP, is meant to make that node the loop's dominant pole. We have not run an AC analysis of the loop. A scratch transient of the trim deck at ss_cold with EN rising at 2 us shows no overshoot. PDAC is within 5 mV of its operating point 10 us after EN and settled 12 us after it, where the old DAC took about 4 us. The search waits two clock periods after the synchroniser, about 20 us, before its first trial. With MGS at 0.5 uA the start took about 18 us at ss_cold, which is why it is 1 uA. Its current reaches the DAC too and is the one part of the reference that still follows IBIAS rather than Vgs, about 5 % of it.

Figures from `signoff sim signoff/elba.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, with `--samples 0` for the nominal columns and `--samples 20` for the draws:

| Corner | trim_step (uV) | Carry step (uV) | Carry over 20 draws: mean, sigma, worst (uV) | Range (mV) | trim_rail_shift (uV) |
|---|---|---|---|---|---|
| tt | 123.8 | 127.4 | 127.4, 6.3, 138.1 | -7.74, +7.99 | -0.8 |
| ss_cold | 120.9 | 128.5 | 128.5, 6.8, 140.1 | -7.43, +7.92 | 8.8 |
| ss_hot | 119.4 | 124.9 | 124.9, 5.8, 134.6 | -7.38, +7.78 | -5.5 |
| ff_cold | 127.0 | 128.0 | 128.0, 6.3, 138.7 | -8.04, +8.09 | -2.7 |
| ff_hot | 126.1 | 125.7 | 125.7, 5.4, 134.7 | -8.11, +7.91 | -8.3 |

The carry now stays within 124.9 to 128.5 uV over the corners, and its worst over the 100 draws is 140.1 uV (ss_cold, sample 7), 20 uV inside the bound. The range's tightest end moved from ff_cold to ss_hot, where it is -7.38 mV, 13 % beyond its 6.5 mV. input_current_difference stays within -0.33 to +0.08 uA.

Three earlier versions of the same loop were run the same way. Their nominal figures differ from the table only by the start current's share and the mirrors' Vds.

| Version | Carry, no draws (uV) | Carry over 100 draws, worst (uV) | Range, tightest (mV) |
|---|---|---|---|
| MGS at 0.5 uA, no MGE, no wire loads | 118.9 to 123.4 | 144.8 (ss_cold, sample 8) | -7.03 (ss_hot) |
| MGS at 0.5 uA, with MGE and wire loads | 118.9 to 123.4 | 134.3 (ss_cold, sample 7) | -7.03 (ss_hot) |
| MGS at 1 uA (commit bcf9aa6) | 123.6 to 127.4 | 138.6 (ss_cold, sample 7) | -7.31 (ss_hot) |
| MGP, MGL, MGO and MGF twice as wide (the design) | 124.9 to 128.5 | 140.1 (ss_cold, sample 7) | -7.38 (ss_hot) |

The first two have equal nominal figures but different worst draws. Adding devices shifts which draw falls on which device, so the two runs are two sets of draws of one circuit, with sigmas of 7.5 to 9.6 uV and 5.3 to 6.7 uV at the five corners. A sigma near 10 uV at ss_cold would still put three sigma at about 157 uV.

### Other rows with this DAC

These runs were made on the design as committed, each at tt first. `signoff sim signoff/elba.toml system --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` meets offset_calibrated at every corner, gain and rail end, worst -96.2 uV at tt, gain 8 and a 0.8 V rail (-104.0 uV at the same place with `--corner tt` on commit 0b58c5e), and enable_to_calibrated and function as well. Supply power at tt rose from 1.676 to 1.734 mW (the same command at tt on both commits), since the reference takes about 30 uA more. The untrimmed offset's sigma over 20 draws at tt is 637 uV, against 627 uV on commit 0b58c5e.

The noise, modes and loadcal benches were run on commit bcf9aa6, before the loop's devices were widened, and not again. `signoff sim signoff/elba.toml noise --corner tt,ss_hot --samples 0` gave 8.90 and 10.95 nV/rtHz at 100 kHz with the aux pair and DAC group at 1.94 and 2.40 nV/rtHz, as before. `signoff sim signoff/elba.toml modes loadcal --corner tt --samples 0` met its three rows (-43.9 uV after the rail ramp, -0.32 % after the gain change, -62.4 uV under the full drop).

At the crossings (`signoff sim sweeps/crossings.toml trim --samples 0` at all eight) the range is at least 7.46 mV at either end (tt_cold_lv, and 7.54 mV at ff_hot_lv), where the last crossings run (commit 05db3eb, schematic OTA) had 6.71 mV at ss_cold_rlow. The largest nominal carry is 136.5 uV at ss_cold_hv, against 128.5 uV at ss_cold with 1.62 V. The supply moves the step by about 6 % over 1.62 to 1.98 V because MGO and MF see Vds that follow VDD. The trim bench was not run with draws at the crossings.

The loop's headroom is least at ss, 0 C, 1.62 V with low passives, where the string carries 22 uA. With MGP at 240/4, MGL and MGO at 120/4 and MGF at 100/1 (commit bcf9aa6) the operating point there left MGF 12 mV and MGL 17 mV of Vds above Vdsat. At twice those widths they keep 60 and 64 mV (operating point of the crossing's trim deck).

With this DAC trim_step_mid is met at every corner over 20 draws, and every other trim row is met at the five corners. The row's entry in signoff/pending is still there for a whole sign-off run to confirm.
