# Comparator recovery in calibration

In calibration the OTA runs open loop with Cc parked on OTAO, and the nand2 reads OTAO once a clock period. Each decision drives X1 far from balance, and the next trial code has to pull it back with a current of gm1 times the new overdrive. With the wide M6 of the revised OTA, X1 carries about 11 pF of gate, so a small overdrive after a large opposite one takes longer than a clock period to decide.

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

## What is left at ff_hot

On the extracted OTA in the whole sign-off run the up direction takes 4.80 us at ff_hot with a 0.8 V rail (4.75 us with 1.0 V) against the row's 4 us, while tt gives 3.23 us and ss_hot 3.12 us. The sign is still right when it is read at 5 us, so the search keeps its code, but the margin is 0.2 us.

A scratch copy of the bench that wrote the waveforms at ff_hot shows the cause. While Scc is closed X1 and OTAO sit together at 1.252 V, M6's diode level at 1.98 V and 110 C, which is 0.26 V above the nand2's threshold. Once Scc opens the second stage is in its linear range, so X1 moves only about 1.4 mV/us against M6's Miller capacitance and OTAO falls at about 0.13 V/us, crossing the threshold 2.3 us after Scc opened. In the other direction OTAO already reads high at the diode level, so that direction is decided at once. The sign reader is therefore slowest where M6's Vsg is smallest, and the effect is a bias of the search towards "OTAO high" for inputs of a few tens of uV at hot, fast corners. Every offset row holds at ff_hot over the draws.

The row stands in signoff/pending with that figure. No attempt has been made yet. Two directions seem open: a sign reader whose threshold sits nearer M6's diode level at the fast corners (which slows ss_cold, where the diode level is below the threshold and the down direction takes 2.77 us), or a shorter equalising phase.
