* ELBA settling after a full-scale step at gain 64 into 2 pF, trim held at mid-scale
.include $ROOT/spice/elba_core.spice
.include $ROOT/benches/core_fixture.spice

.param gsel1=1 gsel0=1 cal=0 iload=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}
vrail rail 0 {vrail}
xdut vdd 0 inp inn ref out ibias 0 en g1 g0 cal t6 t5 t4 t3 t2 t1 t0 sign_n elba_core
vin rail inpx 0

* 8 A through the 1 mOhm shunt is the 8 mV full scale, with 10 ns edges
istep sn 0 pwl(0 0 1u 0 1.01u 8 6u 8 6.01u 0)

.control
tran 2n 11u

* levels before, between and after the two steps
meas tran out_base avg v(out) from = 0.8u to = 1u
meas tran out_high avg v(out) from = 5.8u to = 6u
meas tran out_end avg v(out) from = 10.8u to = 11u
let step = out_high - out_base
let band = 1e-3 * abs(step)
echo step_v = $&step

* settling time to 0.1 % of the step: the last exit from the band around the level it settles to
let rise_error = abs(v(out) - out_high) - band
let fall_error = abs(v(out) - out_end) - band
meas tran rise_last when rise_error = 0 cross = last from = 1u to = 5.8u
meas tran fall_last when fall_error = 0 cross = last from = 6u to = 10.8u
let settle_rise = (rise_last - 1u) * 1e6
let settle_fall = (fall_last - 6u) * 1e6
echo settle_rise_us = $&settle_rise
echo settle_fall_us = $&settle_fall
.endc
.end
