* ELBA closed-loop bandwidth at gain 64 into 2 pF
.include $ROOT/spice/elba_core.spice
.include $ROOT/benches/core_fixture.spice

.param gsel1=1 gsel0=1 cal=0 iload=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}
vrail rail 0 {vrail}
xdut vdd 0 inp inn ref out ibias 0 en g1 g0 cal t6 t5 t4 t3 t2 t1 t0 sign_n elba_core
vin rail inpx dc 0 ac 1

.control
op
let m1_margin = 1e3 * (@m.xdut.xopen.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xopen.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m5_margin = 1e3 * (@m.xdut.xopen.xota.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
echo m1_vds_margin_mv = $&m1_margin
echo m5_vds_margin_mv = $&m5_margin

ac dec 40 1k 100meg
let response = db(v(out))
let flat = response[0]
let corner = flat - 3
meas ac f3db when response = $&corner fall = 1
let bw = f3db / 1e3
let flat_gain = 10^(flat / 20)
echo gain_lf = $&flat_gain
echo bw_g64_khz = $&bw
.endc
.end
