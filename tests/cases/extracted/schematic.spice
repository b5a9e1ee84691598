* two-device cell for the merge test
.subckt pair2 VDD VSS INP INN OUT
XM1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=27 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XM2 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=27 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
XMT TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1
.ends
