* ELBA core: analog leaves, switch drivers and the sign reader

.subckt elba_core VDD VSS INP INN REF OUT IBIAS CLK EN G1 G0 CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN_N
xopen VDD VSS INP INN REF OUT IBIAS CLK EN G1 G0 CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN_N
+ OTAO OTAO A A BG BG elba_core_open
.ends elba_core

* The same core with the loop open at the OTA: OTA_OUT is the OTA's output and OTAO what it
* drives, OTA_INN and OTA_INP its gates and A and BG the network nodes they sit on. elba_core
* ties each pair; the loop bench probes between them and the model bench plants an offset at a gate.
.subckt elba_core_open VDD VSS INP INN REF OUT IBIAS CLK EN G1 G0 CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN_N
+ OTA_OUT OTAO OTA_INN A OTA_INP BG

* enable
xenb EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
xeni ENB VSS VSS VDD VDD EN_I sky130_fd_sc_hd__inv_1

* calibration control
xcalb CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_2
xcali CALB VSS VSS VDD VDD CAL_I sky130_fd_sc_hd__inv_2

* Miller switch, open in calibration only while CLK is low
* Closing it for the first half of each bit ties X1 to OTAO, so every decision starts from the
* second stage's trip point instead of the rail that the last decision left it on.
xsplit CLK CALB VSS VSS VDD VDD SPLIT sky130_fd_sc_hd__nor2_1
xsplitb SPLIT VSS VSS VDD VDD SPLITB sky130_fd_sc_hd__inv_2

* gain decoder, one-hot tap select
xg1b G1 VSS VSS VDD VDD G1B sky130_fd_sc_hd__inv_1
xg0b G0 VSS VSS VDD VDD G0B sky130_fd_sc_hd__inv_1
xsel0 G1 G0 VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__nor2_1
xsel1 G1 G0B VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__nor2_1
xsel2 G1B G0 VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__nor2_1
xsel3 G1B G0B VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__nor2_1
xselb0 SEL0 VSS VSS VDD VDD SELB0 sky130_fd_sc_hd__inv_1
xselb1 SEL1 VSS VSS VDD VDD SELB1 sky130_fd_sc_hd__inv_1
xselb2 SEL2 VSS VSS VDD VDD SELB2 sky130_fd_sc_hd__inv_1
xselb3 SEL3 VSS VSS VDD VDD SELB3 sky130_fd_sc_hd__inv_1

* force switches open while CAL is high
xfrc0 SELB0 CAL_I VSS VSS VDD VDD FORCE0 sky130_fd_sc_hd__nor2_1
xfrc1 SELB1 CAL_I VSS VSS VDD VDD FORCE1 sky130_fd_sc_hd__nor2_1
xfrc2 SELB2 CAL_I VSS VSS VDD VDD FORCE2 sky130_fd_sc_hd__nor2_1
xfrc3 SELB3 CAL_I VSS VSS VDD VDD FORCE3 sky130_fd_sc_hd__nor2_1
xfrcb0 FORCE0 VSS VSS VDD VDD FORCEB0 sky130_fd_sc_hd__inv_1
xfrcb1 FORCE1 VSS VSS VDD VDD FORCEB1 sky130_fd_sc_hd__inv_1
xfrcb2 FORCE2 VSS VSS VDD VDD FORCEB2 sky130_fd_sc_hd__inv_1
xfrcb3 FORCE3 VSS VSS VDD VDD FORCEB3 sky130_fd_sc_hd__inv_1

* trim code drivers
xtb6 TRIM6 VSS VSS VDD VDD TRIMB6 sky130_fd_sc_hd__inv_1
xtb5 TRIM5 VSS VSS VDD VDD TRIMB5 sky130_fd_sc_hd__inv_1
xtb4 TRIM4 VSS VSS VDD VDD TRIMB4 sky130_fd_sc_hd__inv_1
xtb3 TRIM3 VSS VSS VDD VDD TRIMB3 sky130_fd_sc_hd__inv_1
xtb2 TRIM2 VSS VSS VDD VDD TRIMB2 sky130_fd_sc_hd__inv_1
xtb1 TRIM1 VSS VSS VDD VDD TRIMB1 sky130_fd_sc_hd__inv_1
xtb0 TRIM0 VSS VSS VDD VDD TRIMB0 sky130_fd_sc_hd__inv_1
xti6 TRIMB6 VSS VSS VDD VDD TRIM6_I sky130_fd_sc_hd__inv_1
xti5 TRIMB5 VSS VSS VDD VDD TRIM5_I sky130_fd_sc_hd__inv_1
xti4 TRIMB4 VSS VSS VDD VDD TRIM4_I sky130_fd_sc_hd__inv_1
xti3 TRIMB3 VSS VSS VDD VDD TRIM3_I sky130_fd_sc_hd__inv_1
xti2 TRIMB2 VSS VSS VDD VDD TRIM2_I sky130_fd_sc_hd__inv_1
xti1 TRIMB1 VSS VSS VDD VDD TRIM1_I sky130_fd_sc_hd__inv_1
xti0 TRIMB0 VSS VSS VDD VDD TRIM0_I sky130_fd_sc_hd__inv_1

* analog leaves
xbias VDD VSS IBIAS NBIAS PBIAS PCAS EN_I ENB elba_bias
xota VDD VSS OTA_INP OTA_INN AUXP AUXN OTA_OUT NBIAS PBIAS PCAS CAL_I CALB SPLIT SPLITB elba_ota
xdac VDD VSS NBIAS TRIM6_I TRIM5_I TRIM4_I TRIM3_I TRIM2_I TRIM1_I TRIM0_I
+ TRIMB6 TRIMB5 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0 CAL_I CALB ENB AUXP AUXN INN elba_trimdac
xnet INP INN REF OTAO OUT A B BG SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0
+ FORCE3 FORCE2 FORCE1 FORCE0 FORCEB3 FORCEB2 FORCEB1 FORCEB0 CAL_I CALB VDD VSS elba_fbnet

* sign reader, quiet once CAL falls
* OTAO drives two of the nand3's parallel PMOS to raise its threshold towards M6's diode level,
* where each decision starts when Scc opens. The nand2 left OTAO 0.3 V to slew at ff_hot.
xsign OTAO OTAO CAL_I VSS VSS VDD VDD SIGN_N sky130_fd_sc_hd__nand3_1

.ends elba_core_open
