v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -620 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -590 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 20 -290 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -120 -190 0 1 {name=p4 lab=NBIAS}
C {devices/opin.sym} 1240 -300 0 0 {name=p5 lab=PBIAS}
C {devices/opin.sym} 1240 -260 0 0 {name=p6 lab=PCAS}
C {devices/ipin.sym} -400 -540 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} -400 -510 0 0 {name=p8 lab=ENB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -260 0 0 {name=MSW
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l9 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {opens the IBIAS path when disabled} 100 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN0
W=20
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit of the NMOS mirrors,} -300 -40 0 0 0.25 0.25 {}
T {0.5 uA per um at L = 4} -300 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MPD
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {pulls NBIAS low when disabled} 240 -40 0 0 0.25 0.25 {}
N 20 -230 20 -130 {}
N -20 -100 -60 -100 {}
N -60 -100 -60 -170 {}
N -60 -170 20 -170 {}
N -120 -190 20 -190 {}
N 20 -190 220 -190 {}
N 220 -190 220 -130 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MN1
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {two units, 20 uA into MP0} 560 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -420 0 0 {name=MP0
W=82.25
L=2
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 -450 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -420 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {11.75 um fingers at L = 2 as in the bleeds, which copy it 5.7 times;} 200 -540 0 0 0.25 0.25 {}
T {a narrower finger sits in another model bin and tracks them only at one temperature} 200 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -420 0 0 {name=MPU
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l20 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {pulls PBIAS high when disabled,} 620 -560 0 0 0.25 0.25 {}
T {standard Vt for low leakage} 620 -540 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l23 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -310 0 0 {name=MCB
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 500 -310 0 0 {name=l35 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -365 0 1 {name=l37 sig_type=std_logic lab=PB0}
T {replica of MC3 on PCAS, near its current density: MP0's drain sits at} 200 -200 0 0 0.25 0.25 {}
T {the bleeds' drains except at ff and 110 C, where MCB runs out of Vds} 200 -180 0 0 0.25 0.25 {}
N 540 -390 540 -340 {}
N 540 -280 540 -130 {}
N 500 -420 460 -420 {}
N 460 -420 460 -240 {}
N 460 -240 540 -240 {}
N 720 -390 720 -300 {}
N 720 -300 1240 -300 {}
N 540 -240 600 -240 {}
N 600 -240 600 -300 {}
N 600 -300 720 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=MN2
W=20
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {one unit, 10 uA into MPC} 880 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -420 0 0 {name=MPC
W=5
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 -450 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -420 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {narrow diode: its larger overdrive leaves} 940 -600 0 0 0.25 0.25 {}
T {0.25 to 0.35 V across M3, M4 and the bleeds} 940 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -420 0 0 {name=MPCU
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -420 0 0 {name=l28 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1040 -450 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -420 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {pulls PCAS high when disabled,} 1100 -480 0 0 0.25 0.25 {}
T {which turns the cascodes off} 1100 -460 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l31 sig_type=std_logic lab=NBIAS}
N 860 -390 860 -130 {}
N 820 -420 780 -420 {}
N 780 -420 780 -340 {}
N 780 -340 860 -340 {}
N 1040 -390 1040 -260 {}
N 1040 -260 1240 -260 {}
N 860 -260 1040 -260 {}
T {estimated wire loads} 1000 80 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 1020 160 0 0 {name=CW0 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l32 sig_type=std_logic lab=NBIAS}
C {devices/parax_cap.sym} 1140 160 0 0 {name=CW1 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l33 sig_type=std_logic lab=PBIAS}
C {devices/parax_cap.sym} 1260 160 0 0 {name=CW2 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 1260 150 0 0 {name=l34 sig_type=std_logic lab=PCAS}
C {devices/parax_cap.sym} 1380 160 0 0 {name=CW3 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l38 sig_type=std_logic lab=PB0}
