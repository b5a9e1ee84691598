v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -480 -820 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -480 -790 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 300 -260 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 940 -260 0 1 {name=p4 lab=INN}
C {devices/ipin.sym} -20 -260 0 0 {name=p5 lab=AUXP}
C {devices/ipin.sym} 1260 -260 0 1 {name=p6 lab=AUXN}
C {devices/opin.sym} 2420 -330 0 0 {name=p7 lab=OTAO}
C {devices/ipin.sym} -480 -740 0 0 {name=p8 lab=NBIAS}
C {devices/ipin.sym} -480 -710 0 0 {name=p9 lab=PBIAS}
C {devices/ipin.sym} -480 -680 0 0 {name=p10 lab=PCAS}
C {devices/ipin.sym} -480 -650 0 0 {name=p11 lab=CAL}
C {devices/ipin.sym} -480 -620 0 0 {name=p12 lab=CALB}
C {devices/ipin.sym} -480 -590 0 0 {name=p13 lab=SPLIT}
C {devices/ipin.sym} -480 -560 0 0 {name=p14 lab=SPLITB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=MB1
W=470
L=2
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l15 sig_type=std_logic lab=PBIAS}
T {bleed, 5.7 times MP0: about 117 uA,} -260 -740 0 0 0.25 0.25 {}
T {so M3 carries only the rest of the pair's current} -260 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -640 0 1 {name=M3
W=90
L=0.25
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 340 -670 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -640 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {short standard-Vt device with a small gate for the mirror pole;} 320 -800 0 0 0.25 0.25 {}
T {at 47 uA it runs 3.4 times M6's current density, where their L and} 320 -780 0 0 0.25 0.25 {}
T {density differences nearly cancel, so X1 - MIR holds from 0 to 110 C} 320 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -500 0 1 {name=MC3
W=120
L=1
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 -500 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l19 sig_type=std_logic lab=PCAS}
T {cascode: L = 1 for gm ro,} 420 -545 0 0 0.25 0.25 {}
T {wide for a low Vdsat} 420 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -260 0 0 {name=M1
W=486
L=3
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 -260 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {1458 um2 for 1/f, W/L 162 for gm at 140 uA;} 400 -320 0 0 0.25 0.25 {}
T {L = 3 keeps Cgd small at 0.2 V of Vds} 400 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -260 0 0 {name=MA1
W=27
L=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {narrow at 26 uA, denser than M1: gm near gm1/7} -300 -340 0 0 0.25 0.25 {}
T {and a wide linear range; drain on S3 behind the cascode} -300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=M5
W=560
L=4
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l22 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {28 NBIAS units, 280 uA} 700 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=MA5
W=105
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
C {devices/lab_pin.sym} 1020 40 0 0 {name=l25 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {52.5 uA, so the DAC swing stays linear} 1140 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -640 0 0 {name=M4
W=90
L=0.25
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -640 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {matches M3} 980 -690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -500 0 0 {name=MC4
W=120
L=1
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 -500 0 0 {name=l30 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 900 -500 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {matches MC3} 980 -545 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -260 0 1 {name=M2
W=486
L=3
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 900 -260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {matches M1} 960 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -640 0 1 {name=MB2
W=470
L=2
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -640 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -640 0 1 {name=l35 sig_type=std_logic lab=PBIAS}
T {matches MB1} 1300 -690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -260 0 1 {name=MA2
W=27
L=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matches MA1} 1300 -320 0 0 0.25 0.25 {}
N 340 -610 340 -530 {}
N 20 -610 20 -290 {}
N 20 -570 340 -570 {}
C {devices/lab_pin.sym} 180 -570 0 0 {name=l37 sig_type=std_logic lab=S3}
N 340 -470 340 -290 {}
N 900 -610 900 -530 {}
N 1220 -610 1220 -290 {}
N 900 -570 1220 -570 {}
C {devices/lab_pin.sym} 1060 -570 0 1 {name=l38 sig_type=std_logic lab=S4}
N 900 -470 900 -290 {}
N 380 -640 860 -640 {}
N 900 -440 740 -440 {}
N 740 -440 740 -640 {}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l39 sig_type=std_logic lab=MIR}
N 340 -230 340 -180 {}
N 340 -180 900 -180 {}
N 900 -180 900 -230 {}
N 620 -180 620 -150 {}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l40 sig_type=std_logic lab=TAIL}
N 20 -230 20 -40 {}
N 20 -40 1220 -40 {}
N 1220 -40 1220 -230 {}
N 1060 -40 1060 10 {}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l41 sig_type=std_logic lab=TAILA}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -500 0 0 {name=M6
W=6000
L=0.5
nf=300
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {standard Vt, wide for a low Vsg: X1 at 0.6 V} 2400 -600 0 0 0.25 0.25 {}
T {at ss, 0 C and 1.62 V leaves the pair 0.2 V;} 2400 -580 0 0 0.25 0.25 {}
T {L = 0.5 for gm6/gds6, Vdsat under 0.1 V} 2400 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -120 0 0 {name=M7
W=900
L=4
nf=45
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 -120 0 0 {name=l44 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2320 -90 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {45 NBIAS units, 450 uA,} 2400 -190 0 0 0.25 0.25 {}
T {sinks the gain-8 network} 2400 -170 0 0 0.25 0.25 {}
N 2320 -470 2320 -150 {}
N 340 -400 2260 -400 {}
N 2260 -400 2260 -500 {}
N 2260 -500 2280 -500 {}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l47 sig_type=std_logic lab=X1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -300 0 0 {name=MSCCN
W=40
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l48 sig_type=std_logic lab=SPLITB}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -300 0 0 {name=MSCCP
W=40
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -300 0 0 {name=l50 sig_type=std_logic lab=SPLIT}
C {devices/lab_pin.sym} 1740 -300 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {Scc: the NMOS half carries it, X1 sits at 0.6 to 1.3 V;} 1440 -390 0 0 0.25 0.25 {}
T {in calibration it closes while CLK is high, so X1 starts each bit at M6's trip} 1440 -370 0 0 0.25 0.25 {}
N 1500 -400 1500 -330 {}
N 1740 -400 1740 -330 {}
N 1500 -270 1500 -220 {}
N 1500 -220 2060 -220 {}
N 1740 -270 1740 -220 {}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l52 sig_type=std_logic lab=CZ}
C {sky130_fd_pr/res_high_po_5p73.sym} 1620 -150 0 0 {name=Rz
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -150 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {short: with Scc} 1400 -140 0 0 0.25 0.25 {}
T {near 1/gm6} 1400 -120 0 0 0.25 0.25 {}
N 1620 -220 1620 -180 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -30 0 0 {name=Cc model=cap_mim_m3_1 W=24.5 L=24.5 MF=4 spiceprefix=X}
T {four 24.5 um units, about 4.9 pF, f_u 42 MHz at ss_hot} 1720 -20 0 0 0.25 0.25 {}
N 1620 -120 1620 -60 {}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l54 sig_type=std_logic lab=CC}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -140 0 0 {name=MPARKN
W=2
L=0.35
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
C {devices/lab_pin.sym} 1880 -140 0 0 {name=l55 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1920 -140 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -140 0 0 {name=MPARKP
W=2
L=0.35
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
C {devices/lab_pin.sym} 2100 -140 0 0 {name=l57 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 2140 -140 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {park Cc on OTAO in calibration; standard Vt for low leakage,} 1860 80 0 0 0.25 0.25 {}
T {the PMOS half passes OTAO near VDD} 1860 100 0 0 0.25 0.25 {}
N 1920 -220 1920 -170 {}
N 2060 -220 2140 -220 {}
N 2140 -220 2140 -170 {}
N 1620 0 1620 40 {}
N 1620 40 2420 40 {}
N 2420 40 2420 -330 {}
N 2420 -330 2320 -330 {}
N 1920 -110 1920 40 {}
N 2140 -110 2140 40 {}
