* pair2, extracted with one finger a line
.subckt pair2 VDD VSS INP INN OUT
X0 x1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=4 pd=28 as=3 ps=27 w=13.5 l=3
X1 tail INP x1 VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=26 as=1k ps=29 w=13.5 l=3
X2 OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=4 pd=28 as=4 ps=28 w=13.5 l=3
X3 OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=4 pd=28 as=4 ps=28 w=13.5 l=3
X4 tail VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=6 pd=40 as=6 ps=40 w=20 l=4
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=4 pd=28 as=4 ps=28 w=13.5 l=3
C0 x1 VSS 1.5e-15
.ends
