# Failures met while drawing the OTA

## Rz at L = 0.5 um

Drawn at the schematic's L = 0.5 um, the kit's res_high_po generator leaves 0.34 um of body between the contacts, and Magic's full rules report "xhrpoly resistor width < 0.35um (P+ poly.1a)" on it (the kit's KLayout deck passes it). Rz is now drawn and netlisted at L = 0.51 um, about 96.5 ohm against 95.9 ohm by the generator's own sheet value. Both decks are clean.

## Benches six times slower on the extraction

With the OTA's layout key on, every bench simulated Magic's extraction, which lists every finger as its own transistor (612 of them). A system run took about 95 core-seconds instead of about 18 (`signoff sim signoff/elba.toml system --corner tt --samples 0 -j 1`, 11 min for seven runs), which would have pushed CI far past its budget. The benches also stopped at their operating-point probes, since `@m.xdut.xopen.xota.xm1...` names no device of the extraction, and the loop bench lost its MIR probe.

We first tried Magic's own `ext2spice merge aggressive`. It wrote one device a group with M = n, but for some groups (M2, M4, MC3) it also summed the whole net's junction area into that one device, so ngspice would have counted those junctions n times, and the net names it gave the inner nodes (pair/MIR) were not the schematic's. We dropped it.

The fix is elba/extracted_netlist.py, which reads signoff's own extraction (schematic net names, one line a finger) and merges each group of parallel fingers into one instance with m = n and mult = n, with junction areas and perimeters summed and turned to the other side where a finger is drawn source for drain. Each group takes its schematic device's name. On the system bench at tt the merged and the per-finger netlists gave the same code and offsets (-104.05 uV at gain 8 and a 0.8 V rail on both), and a run takes about 14 core-seconds (15 with the later DAC and bias changes).

## The offset code moved with the finger splits

The calibrated offset at tt, gain 8 and a 0.8 V rail went from -77.7 uV to -102.5 uV on the schematic once it took the drawn finger splits (M1 and M2 at 486 um, MB1 and MB2 at nf = 40, M3 and M4 at nf = 8) and lost its wire loads, and the search now ends at code 62 instead of 63 (`signoff sim signoff/elba.toml system --corner tt --samples 0 --schematic`). The extraction adds 1.6 uV to that. The residual still sits inside its half-LSB window and every offset row holds at every corner and over the draws.
