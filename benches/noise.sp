* ELBA input-referred noise at gain 64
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

* pair and tail headroom
let m1_margin = 1e3 * (@m.xdut.xopen.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xopen.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m5_margin = 1e3 * (@m.xdut.xopen.xota.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
echo m1_vds_margin_mv = $&m1_margin
echo m5_vds_margin_mv = $&m5_margin

noise v(out) vin dec 20 100 10meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_spectrum.dat inoise_spectrum onoise_spectrum
wrdata noise_devices.dat all
.endc
.end
