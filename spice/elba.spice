* ELBA top level

.subckt elba VDD VSS INP INN REF OUT IBIAS CLK EN G1 G0 READY
xcore VDD VSS INP INN REF OUT IBIAS CLK EN G1 G0 CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN_N elba_core
xcal VDD VSS CLK EN SIGN_N CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY_L elba_cal
xready READY_L VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
.ends elba
