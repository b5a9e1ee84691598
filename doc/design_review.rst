Design review
=============

The plan of ELBA was reviewed by reading before any circuit was drawn, and a second reading found three more cases. The first cut was then reviewed as a whole circuit (E1 to E12), the OTA revised for it was read once more (R1 to R5), and the OTA mended for R1 a third time (F1 to F5). Each finding below keeps its failing case, its severity, the fix now in the design, and the test or run in this project that shows the fix, with its state. Figures name the run that made them. Up to the review of the mended OTA they are from the schematic, and "CI run" there is the clean-clone `.ci/run` of commit 535e287, whose `signoff run signoff/elba.toml` then filled the README's results table. "Crossings" there is the `make crossings` run of commit 05db3eb on the schematic (doc/crossings.md now holds the run of the present circuit), and "sim" is a `signoff sim signoff/elba.toml BENCH` at the corner given, with no mismatch draw. The section on the drawn core quotes the whole sign-off run with the OTA extracted, which now fills the README's table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 24 18 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D1 Tap-switch resistance is a gain error
     - One gate in series with each tap puts Ron in the gain, about +3.7% at gain 8, ss_cold, 1.62 V.
     - serious
     - Kelvin taps: Sf forces the tap, Ss senses it and carries no DC, Sr sized to 20 ohm or less at ss_cold.
     - gain bench, every corner, 20 draws (gain_error_g8 to g64); the network's planted fault (a gain-8 tap one unit late) against gain_error_g8.
     - met, worst -1.03% at gain 64, ss_cold, over 100 draws (CI run). The fault is caught. Sensing OUT on the OTA side of Sf moved gain_error_g8 by only about 1% and was not caught, so it is not the planted fault (failure note on the sense-side fault).
   * - D2 A single small R1 unit mismatches by about 1.5%
     - A narrow 1 kOhm unit has a few um2 of body, so R1 alone spreads the gain by several percent at 3 sigma.
     - serious
     - One unit geometry (W = 5.73 um, about 1 kOhm); R1 is 2 series by 2 parallel units, RF a string of 64; 1 ohm sense lines on both sides.
     - gain rows with 20 draws at every corner; the trim bench's untrimmed offset sigma.
     - met (gain rows, CI run); the untrimmed offset sigma is 449 uV at tt over 20 draws.
   * - D3 Bandwidth margin of about 4% at ss_hot
     - At 110 C the pair's gm falls and the MIM is 11.5% high, so f_u/65 lands just above 500 kHz.
     - serious
     - Pair tail about 280 uA, Cc sized for the ss_hot bandwidth.
     - ac bench at every corner (bandwidth_g64), on the extracted core.
     - met on the extracted core, 949 kHz at ss_hot, the worst corner (see the drawn core below); 1050 kHz on the schematic (CI run).
   * - D4 The SAR residual is one-sided
     - Keeping the last positive code leaves a residual in [-1, 0) LSB, up to 160 uV.
     - serious
     - A half-unit DAC cell, off in calibration and on in normal use, centres the residual.
     - system bench at every corner and both rail ends (offset_calibrated), its 20-draw run, and the model's code agreement.
     - met at every corner, gains 8 and 64 and both rail ends, worst -77.9 uV at tt, gain 8 and a 0.8 V rail, and 92.2 uV worst of 20 draws at tt (CI run). The model's final code agrees with the transistors' within one code at every corner (see the model and logic below).
   * - D5 OUT cannot reach 1.54 V at 1.62 V
     - A 10 mV drop at gain 64 asks OUT for 1.54 V, above a PMOS common source with margin at the low supply.
     - serious
     - The function rows read a 5 mV drop. M6 is a wide standard-Vt device (6000/0.5 at 450 uA) with a Vdsat under 0.1 V (E3).
     - system bench at every corner (function); full-scale rows of the gain bench (E3).
     - met at every corner, worst -1.84% at ff_hot and a 1.0 V rail (CI run). The swing is not yet in a datasheet.
   * - D6 Calibration depends on the network load and open-loop gain
     - With the network on OTAO in calibration the sign read is biased by the cut gain.
     - serious
     - Every Sf opens in calibration; the sign is read from OTAO by the nand2, not from OUT.
     - system bench at every corner and both rail ends; the comparator bench prints the residual of the sign decision against the closed-loop balance (comparator_residual, own row, 20 uV budget term).
     - met, residual -17.4 uV at ss_cold with a 1.0 V rail, the worst corner (CI run); the first cut's -22.2 uV is mended by the revised OTA (R1).
   * - D7 Low channel-noise factor in the budget; the load fights headroom
     - With the kit's factor of about 2 the pair alone is 8.4 nV/rtHz at ss_hot.
     - serious
     - Budget restated; bleed sources carry part of the pair current so the mirror runs at small Vov with gm3/gm1 under 0.3.
     - noise bench at every corner with the device-group table (pair, load, aux with DAC, resistors, gate switch, other).
     - met at every corner, 10.75 nV/rtHz at 100 kHz at ss_hot (CI run); groups in the README.
   * - D8 CI time
     - About 41 whole-circuit transients and 100 gain runs could exceed 30 minutes.
     - minor
     - A system run of 95 us with 5 ns clock edges and only the measured nodes saved; DAC bits as single devices with fingers.
     - the CI log's wall time, quoted in the README.
     - met, CI wall time with its core count in the README (E11).
   * - D9 No first-stage headroom at a 1.0 V rail on 1.62 V
     - A pfet_01v8 mirror leaves the pair's drain below its source at ss and 0 C.
     - serious
     - First cut: mirror, bleed and M6 pfet_01v8_lvt. Now: lvt bleeds and cascode, standard-Vt mirror and M6 at a low current density (R1).
     - the gain bench prints Vds - Vdsat of M1 and M5 at the lower of the two rail ends (headroom_pair and headroom_tail are own rows); loop, gain and system rows at both rail ends.
     - met at every corner, pair margin 151 mV and tail margin 113 mV at ss_cold (CI run), pair margin 149.7 mV at ff_cold_lv_rlow, the worst crossing (crossings).
   * - D10 Unknown states reach the SAR in co-simulation
     - An adc_bridge with two thresholds turns a mid-level sign into an unknown bit.
     - serious
     - One threshold at VDD/2 into the logic; asynchronous reset while EN is low.
     - system and modes post-processors fail on any trim bit between 20% and 80% of VDD at READY; pytest runs them on a case with an unknown bit. The logic's reset test is the third step.
     - met; reset test pending.
   * - D11 A short EN-low pulse is missed by the logic
     - A two-flop synchroniser misses a 2 us pulse about 60% of the time while the analog powers down.
     - serious
     - Reset asserted at once on EN low and released through the synchroniser.
     - modes bench: a 2 us EN-low pulse in the sixth bit (offset_after_rail_ramp); pytest's restart sequence in Icarus.
     - met at tt, -30.3 uV after the pulse and the ramp (CI run).
   * - D12 Series gate switches are weak at the rail and noisy
     - At ss_cold, 1.62 V and a 1.0 V rail the NMOS half is off and the PMOS has little overdrive.
     - minor
     - The plan removed every series gate switch. Case 1 below brought one back (Sb), sized for 300 ohm at ss_cold.
     - noise bench at every corner; its table prints the gate_switch group.
     - met; the gate_switch group is in the README's noise table (CI run).
   * - D13 The mode table did not match the ports
     - The table wanted the gate switches off with CAL low in reset.
     - minor
     - CAL is 1 in reset, so the loop stays open from EN rising to the close.
     - system bench waveform of CAL, READY and OUT; pytest's cal_timing sequence in Icarus.
     - met.
   * - D14 The rail can move after calibration
     - Each system row calibrates and measures at the same rail.
     - minor
     - Modes bench calibrates at 0.8 V, ramps to 1.0 V and reads again; case 2 below adds the trim's own share.
     - modes bench at tt (offset_after_rail_ramp, reading_error_g8_after_gain_change).
     - met at tt, reading error -0.29% at gain 8 (CI run).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 24 18 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1 Calibration under load trims the drop across the short
     - The shunt carries current at enable, and the short between A and B leaves part of the drop between the gates. With the plan's short rebuilt in a copy of the netlist, the loadcal bench gave -1221 uV at gain 8 (64 mV) and -153 uV at gain 64 (8 mV), tt.
     - serious
     - The positive gate BG reaches B through Sb in normal use and A through Sca in calibration, so neither carries DC and both gates sit on A while the search runs.
     - loadcal bench, calibration under the full drop at gains 8 and 64 (offset_calibrated_under_drop, own row).
     - met at tt, -45.3 uV at gain 8 and -40.8 uV at gain 64 (CI run).
   * - 2 A trimmed offset returns when the rail moves
     - The trim is a fixed current into the aux pair, while the main pair's gm follows its tail as the rail moves. The first cut lost 85 uV of a 5 mV trim over 0.8 to 1.0 V at tt and 104 uV at ss_cold.
     - serious
     - The DAC loads return to INN so the aux pair's common mode follows the rail, a sink removes the DAC's common-mode current, and the DAC units run at L = 6 um from a diode of their own.
     - trim bench at every corner (trim_rail_shift, own row, a 5 mV trim read at both rail ends); the modes ramp at tt.
     - met at every corner, worst -20.8 uV at ss_hot (CI run).
   * - 3 With EN high at power-up the logic is never reset
     - Tied high, EN never resets elba_cal, and its flops can come up in the finished state with READY high and a random code. An Icarus run started in that state held READY high and the code for 200 us with EN high.
     - serious
     - The pin table states that EN must be held low until VDD and the core rail are in range. No power-on reset is added.
     - none beyond the rule; the logic's reset test (third step) covers reset from EN only.
     - handled by the rule.

Review of the first cut
-----------------------

The first cut's review (E1 to E12) read the whole circuit at every corner and found the OTA not yet the one to draw. The table gives each finding's test or run in this project and its state after the second cut. "CI run" is the whole `signoff run signoff/elba.toml` named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 14 34 26 26

   * - Finding
     - Fix in the design
     - Test or run
     - State
   * - E1 The calibrated offset at gain 8 returns when the rail is away from REF
     - The load is cascoded (MC3, MC4 at a low-voltage PCAS), and the bleed sources and the auxiliary pair's drains feed the cascode's sources, so the cascode shields them from X1 and MIR and the pair's own gm1 ro1 sets the first stage (E9).
     - The offset rows at gains 8 and 64 and both rail ends at every corner (offset_calibrated) and over 20 draws (offset_calibrated_mismatch); the comparator bench prints the in-use load term at gain 8 at both rail ends (load_term_g8, own row, 20 uV).
     - met at every corner, both gains and both rail ends: offset_calibrated worst -77.9 uV, 92.2 uV worst of 20 draws, load_term_g8 within 13.0 uV (CI run) and 15.9 uV at the crossings (crossings).
   * - E2 The mirror pole sits near f_u
     - M3 and M4 are short (90/0.25), and the pair's smaller gate area (480/3) with more Vds at low supply keeps M2's Cgd off MIR (R1).
     - The loop bench prints mirror_pole_ratio (the mirror pole over the OTA's open-loop f_u with its real load) at both rail ends at every corner.
     - met on the extracted core, 4.33 at ff_hot to 5.59 (see the drawn core below); 5.83 to 6.63 on the schematic (CI run), 5.24 at the worst crossing (crossings).
   * - E3 Full scale is lost at 1.62 V
     - M6 is a wide standard-Vt device (6000/0.5 at 450 uA) with a Vdsat under 0.1 V at full scale. The gain bench takes its slope from 1/8 of full scale to full scale (64 mV at gain 8, 8 mV at gain 64).
     - gain rows at every corner and over 20 draws; fullscale_error_g8 and fullscale_error_g64 (own rows, 0.5 %) at both rail ends.
     - met, fs_err_g64 worst -0.077 % and fs_err_g8 -0.013 % at ss_hot, gain_error_g64 worst -1.03 % over 100 values (CI run).
   * - E4 The loop bench was a copy of the core
     - elba_core wraps elba_core_open, whose OTA output (OTAO) and its load (OTA_OUT) are two ports, as are the OTA's inverting gate (OTA_INN) and A, and the gates BG and OTA_INP. elba_core ties each pair. The loop bench instantiates elba_core_open and breaks the loop at OTAO. No bench types out the core's wiring.
     - loop bench (phase margins, mirror_pole_ratio).
     - done.
   * - E5 Open-loop gain sets the gain error
     - Follows from E1's first-stage gain.
     - gain rows.
     - met, gain error worst -1.03 % at gain 64 against 2.5 %, a 59 % margin where the first cut had 24 % (CI run).
   * - E6 INN carried the DAC current less the sink
     - The sink is a replica of the DAC's whole total, source degenerated, so the DAC's current returns through it and not through INN.
     - trim bench prints the INN-minus-INP current at both rail ends (input_current_difference, own row, 1 uA).
     - met, -0.26 to +0.15 uA at the five corners and both rail ends (CI run).
   * - E7 Offset moves with bias, gain and rail after calibration
     - Stated in the datasheet from named runs, with the clock range and the IBIAS tolerance.
     - datasheet tables.
     - done: doc/datasheet.md gives the clock range with its floor, the IBIAS that the benches deliver, and the offset's change with the rail after calibration, from named runs.
   * - E8 Loadcal could not set gains 16 or 32
     - The loadcal deck decodes its gain into G1 and G0, and its post-processor reads the gain from those pins.
     - loadcal bench; pytest cases of the gain decoding.
     - done.
   * - E9 A cascode on the load alone gains only about 10 dB
     - The bleed sources and the aux pair's drains inject at the cascode sources, so the cascode shields both and the pair's own gm1 ro1 sets the first stage.
     - as E1, with headroom_pair and headroom_tail at both rail ends.
     - met, headroom_pair 151 mV and headroom_tail 113 mV at ss_cold (CI run); see E1 for the load term.
   * - E10 The network's ratio term at gain 8 was not in the budget
     - R1 and the first 8 units of each string are blocks of four units (2 series by 2 parallel), which halves the ratio spread.
     - gain bench prints the common-mode shift at gain 8 with the rail 0.1 V from REF (common_mode_shift_g8, own row, 3 sigma of 20 draws, 100 uV).
     - met at tt, mean 28.2 uV and 3 sigma 36.5 uV, so sigma 12.2 uV (CI run); the network alone went from a sigma of 23.2 to 13.0 uV (failure note on the network ratio). The row runs at tt only; at ss_cold an earlier attempt of the revised OTA gave 110 uV, mostly the OTA's mean (failure note on first-stage headroom).
   * - E11 CI time with the new offset conditions
     - The system run is kept short (95 us, 5 ns clock edges, only the measured nodes saved).
     - one system run timed at tt; CI wall time in the README with the core count.
     - met, about 17 core-seconds a system run (118 core-seconds for the 7 runs of `signoff sim signoff/elba.toml system --corner tt --samples 0 -j 4`); CI wall time with its core count in the README.
   * - E12 A model bench built from the leaves would copy the core
     - The OTA's inverting gate is a port of elba_core_open (OTA_INN), so a bench can plant an offset there on the product's own netlist.
     - model bench (model_agreement), planting -6, -3, +3 and +6 mV and two offsets a quarter step either side of the 63/64 trip at each corner.
     - met, a code error of 1 at each of the five corners (see the model and logic below).

Review of the revised OTA
-------------------------

The OTA's load changed for E1 and E9 (a low-voltage cascode with the bleed and the auxiliary pair's drains on its sources, and a standard-Vt mirror and second stage), so it was read again by a reviewer who had no part in that revision, against the specification and at conditions inside its ranges. Its figures are from the revision before the fix (`signoff sim` runs at the corner given, and scratch corners at the crossings).

.. list-table::
   :header-rows: 1
   :widths: 12 30 7 25 13 13

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1 No first-stage headroom at 1.62 V, 0 C and a 1.0 V rail
     - The standard-Vt M6 (1360/0.4 at 600 uA) needed about 1.07 V of Vsg at ss and 0 C, so X1 sat at 0.551 V while the pair's tail was at 0.396 V. M1 and M2 had 0.155 V of Vds, gm/gds fell from 177 to 54 and M2's Cgd on MIR rose tenfold. mirror_pole_ratio was 0.707 at ss_cold with the 1.0 V rail (0.54 to 0.61 at the 0 C crossings), gain_error_g64 -2.81 % on one draw of 40, comparator_residual -45.9 uV, load_term_g8 20.3 uV at ss with low passives.
     - serious
     - M6 at a third of the density (6000/0.5 at 450 uA) lifts X1 by about 75 mV. M3 and M4 at L = 0.25 keep M6's Vsg, and the pair at L = 3 halves its gate area. A plain swap to an lvt load with a tracking cascode bias was tried in ten attempts and failed at ff and 110 C (see the failure notes).
     - loop, gain and comparator benches at both rail ends, every corner; the crossings with ff_cold_lv_rlow and tt_cold_lv added.
     - met: mirror_pole_ratio 5.83 worst of the five corners (CI run) and 5.24 at the crossings, comparator_residual -17.4 uV at ss_cold with a 1.0 V rail, gain_error_g64 -1.03 % worst of 100 values (CI run).
   * - R2 Trim range short at a crossing
     - ff, low passives, 0 C, 1.62 V, 1.0 V rail: -6.464 / +6.493 mV against 6.5 mV, half from R1's loop gain, half from the auxiliary pair compressing at the range ends.
     - serious
     - The auxiliary pair runs narrow and dense (27/3 on a 52.5 uA tail) at the same gm, so the DAC's swing stays in its linear range.
     - trim bench at the crossings (trim_range_low, trim_range_high).
     - met, -6.71 mV at ss_cold_rlow and +6.73 mV at ff_cold_lv_rlow at the worst crossing (crossings).
   * - R3 Power margin
     - 1.853 mW at tt against 2 mW, M7 at 620 uA.
     - minor
     - M6 and M7 at 450 uA.
     - system bench at tt (supply_power).
     - met, 1.675 mW at tt (CI run).
   * - R4 First-stage gain under the plan's 60 dB
     - A1 of 44.5 to 47 dB.
     - minor
     - The target is the measured load term (E9), not a gain figure. M6 at L = 0.5 doubles gm6/gds6 for the comparator's gain.
     - load_term_g8 and comparator_residual at both rail ends.
     - met, comparator gain 81.9 dB at ss_cold with a 1.0 V rail (comparator bench, sim), load_term_g8 and comparator_residual within their 20 uV at every corner (CI run).
   * - R5 Notes out of date
     - The Scc note's X1 range, the M6 note and the architecture's lvt load.
     - doc
     - Schematic notes and failure notes corrected. The plan's own text is not this project's to edit.
     - reading
     - done in the schematic and the notes; the plan still names an lvt load.

Review of the mended OTA
------------------------

The OTA sized for R1 was read once more by a reviewer who had no part in it, with runs of its own on the schematic (`signoff sim` at the corners given, and scratch decks outside the repository for the step and planted-offset cases).

.. list-table::
   :header-rows: 1
   :widths: 12 30 7 25 13 13

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - F1 The DAC's largest carry exceeds 160 uV at slow corners over mismatch
     - `signoff sim signoff/elba.toml trim --corner ss_hot,ss_cold --samples 20`: the step from code 63 to 64 reaches 180.5 uV at ss_hot (8 of 20 draws over 160 uV, 157.6 uV without mismatch) and 177.1 uV at ss_cold. The row ran at tt only, where it is 155.9 uV.
     - serious
     - The DAC's reference current now comes from a small loop inside the DAC that holds the Vgs of a 4/4 nfet across a string of 46 load-resistor units, so the unit current scales inversely with the load resistors and the resistor corner drops out of the step. A 1 uA start current from NBIAS and an ENB switch hold the loop off while EN is low.
     - trim_step_mid runs over 20 draws at every corner.
     - mended on the extracted core: the nominal carry is 124.9 to 128.5 uV at the five corners and the worst of 100 draws 140.1 uV at ss_cold, with the range at least -7.38/+7.78 mV (sim with `--samples 20` and 0 at the five corners, doc/failures/trim-major-carry.md). Supply power rose from 1.676 to 1.734 mW at tt.
   * - F2 The comparator is slow to recover from a large opposite decision
     - In calibration X1 carries about 11 pF of M6's gate and swings far on every decision. A step in the planted offset from -4 mV to +40 uV takes 7.4 us to decide at tt and 6.6 us at ss_hot, against a 5 us clock period. In the whole circuit with offsets planted near the code-96 boundary, the search skips code 96 at ss_hot, and the calibrated offset reaches -175.6 uV at tt and -225.5 uV at ss_hot with no mismatch (system bench with a planted source at the inverting gate, 15 and 25 uV steps).
     - serious
     - Scc closes for the first half of every bit in calibration (SPLIT = CAL and not CLK, one nor2 and one inverter in elba_core). With Cc parked on OTAO it ties X1 to OTAO, so each decision starts at M6's trip point instead of the rail the last decision left. No device was added to the OTA, whose Scc gates moved to the new ports SPLIT and SPLITB before it was drawn.
     - comparator bench at both rail ends at every corner: 4 mV to one side for a bit, then 40 uV past the trip the other way (comparator_recovery_up and comparator_recovery_down, own rows, 4 us).
     - mended: before the fix both directions still read the wrong sign at the read at ss_hot (sim on a scratch copy with the old control). With Scc closed for half of each bit and a nand2 as the reader, the up direction took 4.80 us at ff_hot on the extracted core, because OTAO starts at M6's diode level, 0.32 V above the nand2's threshold, and slews through M6's Miller capacitance. The reader is now a nand3_1 with OTAO on two inputs, whose threshold tracks that level better: up at most 3.46 us (ff_hot), down at most 3.15 us (ss_cold), comparator_residual -13.2 to +12.0 uV (sim at the five corners on the extracted core, doc/failures/comparator-recovery.md).
   * - F3 common_mode_shift_g8 sits at its limit at ss_cold
     - `signoff sim signoff/elba.toml gain --corner ss_cold --samples 20` gives 96.7 uV (3 sigma about a mean of 58.6 uV), and 102.5 uV with `--seed 2`.
     - minor
     - The mean is the OTA's own offset moving with the rail where the pair's Vds is lowest. A smaller mean needs more first-stage gain at low supply and cold.
     - common_mode_shift_g8 now runs over 20 draws at every corner.
     - mended on the extracted core after four recorded attempts (doc/failures/common-mode-shift.md). The shift at ss_cold was 88.8 uV on average over the draws, about 22 uV of it the drop across Sr on the non-inverting side alone and the rest the OTA's own offset moving with the rail. A copy of Sr in the force path (Sm, half the old width, as is Sr) and bleeds at 13.4 times PBIAS instead of 11.75 take it from 113.5 to 71.8 uV (3 sigma of 20 draws, sim with `--samples 20`) and to 78.6 uV in the CI run of 4931909 with the other changes, and 94.1 uV with a second seed, so its margin stays thin. They cost phase margin at gain 8 (55.7 to 53.3 deg at ss_cold) and mirror pole ratio (4.33 to 3.05 at ff_hot).
   * - F4 A stale pending row
     - signoff/pending still held comparator_residual at its first-cut figure.
     - doc
     - Removed, since the row is met at every corner.
     - CI run
     - done.
   * - F5 Stale figures in a failure note and the plan
     - The note on the Miller switch quoted the mirror-pole ratios of an earlier attempt, and the plan still names an lvt mirror and M6.
     - doc
     - The note now quotes the committed design's loop run. The plan's text is not this project's to edit.
     - reading
     - done in the note; the plan is unchanged.

The reviewer found the operating points at twelve corners inside the ranges to hold (pair margin at least 157 mV, tail at least 113 mV, cascodes at least 107 mV, X1 at 0.63 to 1.26 V and within 27 mV of MIR, the PCAS leg at 9.9 to 10.2 uA), with the loop margins, gain error over draws at ss_cold (-1.03 %) and the untrimmed offset's spread (sigma 449 to 477 uV against the trim range) met. It did not run the system, modes, loadcal, noise and ac benches, the comparator bench at tt, ss_hot, ff_cold and ff_hot, or trim with draws at the crossings.

The drawn core
--------------

The OTA core is drawn in Magic (doc/layout.md) and every bench of the whole circuit simulates its extraction, with the trim DAC, the network and the bias on their schematics. `signoff run signoff/elba_ota.toml` finds no DRC error in either of the kit's decks, matches the layout to the schematic, and gives 5.78 to 7.80 nV/rtHz for the OTA alone at 100 kHz (ota_noise, worst at ss_hot). It catches the planted layout fault (one unit of M1 with its drain on MIR) by LVS.

The first whole run on the extraction (commit 0b58c5e) met every locked row but missed three own rows: comparator_recovery_up (4.80 us at ff_hot), common_mode_shift_g8 (113.5 uV at ss_cold) and trim_step_mid (173.1 uV at ss_hot). Each was then mended outside the drawn OTA, with its attempts in its failure note: the sign reader became a nand3_1 with OTAO on two inputs (F2), Sr got a copy in the force path and the bleeds went to 13.4 times PBIAS (F3), and the DAC took its reference current from Vgs over load-type resistors (F1). The table gives the rows that see the OTA in the clean-clone CI run of commit 4931909 (the README's results table), beside the first extracted run and the schematic's CI run. Offsets are worst of the corners, gains and rail ends, and the draws are those of the row.

.. list-table::
   :header-rows: 1
   :widths: 24 14 22 20 20

   * - Row
     - Limit
     - Extracted, CI run of 4931909
     - Extracted, 0b58c5e
     - Schematic, CI run of 535e287
   * - noise_100k
     - at most 18 nV/rtHz
     - 8.73 at tt, 10.78 at ss_hot
     - 8.90, 10.95
     - 8.67, 10.75
   * - bandwidth_g64 (D3)
     - at least 500 kHz
     - 1009 kHz at ss_hot
     - 949 kHz
     - 1050 kHz
   * - phase_margin_g8, phase_margin_g64
     - at least 50 deg
     - 53.3 and 76.3 deg at ss_cold
     - 55.7 and 78.9 deg
     - 55.2 and 78.5 deg
   * - mirror_pole_ratio (E2)
     - at least 2
     - 3.05 at ff_hot, 5.05 at tt
     - 4.33, 5.35
     - 5.83, 6.63
   * - offset_calibrated
     - within 250 uV
     - -80.5 uV at tt, gain 8, 0.8 V rail
     - -104.0 uV
     - -77.9 uV
   * - offset_calibrated_mismatch
     - within 250 uV
     - -78.1 uV, worst of 80 draws at tt
     - -129.8 uV
     - 92.2 uV
   * - gain_error_g64
     - within 2.5 %
     - -0.97 %, worst of 100 at ss_cold
     - -1.00 %
     - -1.03 %
   * - comparator_residual, load_term_g8
     - within 20 uV
     - -13.2 uV at ss_cold, 13.0 uV at ff_hot
     - -17.3 uV, 12.7 uV
     - -17.4 uV, 13.0 uV
   * - comparator_recovery_up (F2)
     - at most 4 us
     - 3.47 us at ff_hot, 2.59 us at tt
     - 4.80 us, 3.23 us
     - not run
   * - common_mode_shift_g8 (F3)
     - within 100 uV
     - 78.6 uV at ss_cold
     - 113.5 uV
     - 96.7 uV
   * - trim_step_mid (F1)
     - at most 160 uV
     - 140.3 uV at ss_cold, worst of 100
     - 173.1 uV
     - 180.5 uV

Drawing the core cost about a fifth of the mirror pole ratio, and 10 % of the bandwidth at ss_hot in the first extracted run (1009 kHz now). The extraction puts 0.26 pF of wiring on MIR where the schematic estimated 10 fF, which is the likely cause of the first; we have not separated it from the drawn junctions. The larger bleed then took another quarter of the ratio, since M3 carries less current, and 2.4 deg of phase margin at gain 8, so the mirror pole now has 53 % of margin at ff_hot and the gain-8 loop 3.3 deg. The offsets of the first extracted run came with the finger splits the layout asked for rather than from the extraction (doc/failures/ota-layout.md).

The model, the logic and the flow
---------------------------------

The real-number model (rtl/elba_model.sv) takes its parameters from the model bench, which measures them on the product's netlist at each corner: the closed-loop gain of each step, the untrimmed offset, the seven bit weights and the half unit, the comparator's residual from its balance and trip, and the input noise as a white floor and a 1/f corner fitted to a .noise run. The bench then runs elba_cal against the model in Icarus and the product's own search on transistors (elba_core_open, one operating point per bit, MSB first) at the same planted offsets, as E12 asks. In the release run of commit 284e260 (`signoff run --release` in a clean clone after its `.ci/run`, SIGNOFF PASS for both configurations) the largest code difference is 1 at every corner, against a limit of 1, and both searches put the two plants at the 63/64 trip on 63 and 64. The one code comes from the trim transfer's S shape, which a binary sum of weights can't follow. The first bench measured each weight from code 0 and missed with 2 codes at tt; measuring bits 0 to 5 from code 0 and from mid-scale and taking the mean brought it to 1 (doc/failures/model-agreement.md). The bench decides with CLK low, as the search samples the sign at the end of the bit, because with CLK high Scc holds OTAO at the second stage's trip point.

The logic bench runs elba_cal around the model at 40 planted offsets with a fixed seed, with EN-low pulses after each of the first eleven edges, a stopped clock and the 12-cycle timing, and the reset test runs it from power-up with EN low or unknown. Both gave no failure and no unknown output in that run. Four other RTL slips tried on scratch copies (an inverted sign, READY one cycle late, EN without its asynchronous clear, the trim not reset) were each caught by one of the two benches; the committed logic fault clocks the search on the falling edge.

elba_cal goes through the stock OpenROAD flow on sky130hd with CORNERS = slow fast and a 5 % derate (flow/). In that run the worst setup slack is 3997 ns at the slow corner and 3999 ns at the fast one, the hold slack 0.879 and 0.115 ns, and the routed design has no routing or antenna violation. Most of the setup slack is the 200 kHz clock, so the logic would close at a far faster clock than the comparator allows. `make system-gate` (doc/system_gate.md) ran the system bench once at tt with the routed netlist in place of the RTL and gave the same codes and offsets as the RTL.

The second circuit fault draws the DAC's MSB device with bit 5's 32 units. It moves the model's bit 6 weight from 7997 to 4016 uV at tt, and trim_range_high catches it at every corner (5.76 to 6.07 mV against at least 6.5 mV). The gain-8 tap fault is now aimed at the modes row at tt (reading_error_g8_after_gain_change, where gain 9 reads 12.5 % high), because signoff reruns a fault's row over all its draws, and gain_error_g8's 100 draws took 12 minutes of the clean-clone CI run of commit de7b70d (1634 s in all, against 857 s for 284e260 with the fault on the modes row).

Changes since the plan
----------------------

These changes came from the cases above and from failures met while building. They have not had a review by readers outside this work.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30 20

   * - Change
     - Failing case it fixes
     - What it costs
     - Test or run
   * - Gate switches Sb and Sca (with a dummy of Sb on A) replace the short between A and B
     - case 1
     - Sb is in series with one gate in normal use (D12); its noise is the gate_switch group.
     - loadcal, noise
   * - DAC loads to INN, a sink that replicates the DAC's total, standard-Vt DAC units 2 by 16 um from their own diode; the DAC no longer takes PBIAS
     - case 2, E6
     - A diode branch and a sink of the DAC's own total from the supply.
     - trim, system
   * - Low-voltage cascode on the load, with the bleeds and the auxiliary drains on its sources; PCAS leg in the bias
     - E1, E9
     - The cascode's capacitance on MIR (counted in mirror_pole_ratio) and one more bias leg.
     - comparator (load_term_g8), loop, system
   * - Wide standard-Vt M6 (6000/0.5 at 450 uA), M3 and M4 at 90/0.25, pair at 480/3, auxiliary pair 27/3 on 52.5 uA, Cc 49 by 49 um
     - E2, E3, R1, R2, R3
     - About 11 pF of M6's gate on X1, a slower comparator in calibration (F2), and an OTA f_u at ss_hot within 3 % of its 42 MHz budget.
     - loop, gain, comparator, trim, crossings
   * - R1 and the first 8 units of each string as blocks of four units
     - E10
     - About 0.4 pF more on A and B; phase margin at gain 8 down by about 1 deg.
     - gain (common_mode_shift_g8), loop
   * - Scc closes during the first half of every bit in calibration (SPLIT, SPLITB from CAL and CLK), and the sign reader is a nand3_1 with OTAO on two inputs
     - F2
     - A nor2 and an inverter in elba_core, and OTAO sits at M6's diode level for half of each bit. The nand3 moves comparator_residual at ff_hot from +1.6 to +12.0 uV.
     - comparator (comparator_recovery_up, comparator_recovery_down), system
   * - M1 and M2 at 486/3 in one-finger units of 13.5 um shared with the auxiliary pair; Rz at L = 0.51 um; Cc as four MIM units; finger splits as drawn
     - the common-centroid array and Magic's poly rule
     - The calibrated offset at tt moved by about 25 uV within its half-LSB window.
     - every bench on the extracted core
   * - A copy of Sr in each force path (Sm, with Sr at half its old width), and the bleeds at 13.4 times PBIAS
     - F3
     - About 2.4 deg of phase margin at gain 8 and a quarter of the mirror pole ratio (M3 carries less current), and one switch more a tap.
     - gain (common_mode_shift_g8), loop
   * - The DAC's reference current from a Vgs-over-resistor loop in the DAC, with its own start current and an enable switch
     - F1
     - About 0.06 mW at tt, and the DAC settles in about 12 us after EN instead of 4 us, well before the search's first trial.
     - trim (trim_step_mid, trim_range_low, trim_range_high), system
   * - The Rz/Cc node parks on OTAO in calibration, and Sca is as large as Sb
     - the OTA oscillated as a comparator in calibration
     - none seen
     - system at every corner
   * - MP0 in the bleeds' fingers behind a copy of MC3 on PCAS, the bleeds at 5.7 times MP0
     - E13, the offset walked with temperature at a held code
     - 10 uA more bias current
     - drift (offset_temperature_moved)
