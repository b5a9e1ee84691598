* ELBA OTA as the calibration comparator, and the offset that the in-use load adds at gain 8
.include $ROOT/spice/elba_core.spice
.include $ROOT/benches/core_fixture.spice

.param gsel1=0 gsel0=0 cal=1 iload=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}
vrail rail 0 {vrail}
vin rail inpx 0

* the core with its inverting gate brought out, and a planted input between it and node A
xdut vdd 0 inp inn ref out ibias clk en g1 g0 cal t6 t5 t4 t3 t2 t1 t0 sign_n
+ ota_out otao ota_inn a bg bg elba_core_open
vplant ota_inn step dc 0

* calibration clock, low for the DC sweeps; one trial of the search starts at each rising edge
vclk clks 0 pulse(0 {vdd} 5u 5n 5n 2.495u 5u)
xbclk clks 0 0 vb vb clk sky130_fd_sc_hd__buf_2

* a large input for a whole bit, then a third of an LSB the other way past the trip
.param direction=1
vstep step a pwl(0 0 0.5u {-4m * direction} 5u {-4m * direction} 5.01u {40u * direction})

* the OTA's output on what it drives, or cut off from it (tie = 1G) for its unloaded balance in use
.param tie=1m
rtie ota_out otao {tie}

.control
save vdd ota_out otao sign_n out ref a bg ota_inn

* calibration at mid-scale: coarse sweep for the decision, then a fine one across it
dc vplant -4e-3 4e-3 50e-6
let half = v(vdd)[0] / 2
set threshold = $&half
meas dc coarse when v(sign_n) = $threshold
let start = coarse - 75e-6
let stop = coarse + 75e-6
dc vplant $&start $&stop 0.5e-6
meas dc trip when v(sign_n) = $threshold
meas dc balance when v(ota_out) = 0.9
let slope = abs(deriv(v(ota_out)))
meas dc comparator_gain max slope

* A positive plant raises the inverting gate, so the OTA's own differential input is its negative.
* The closed loop balances with OTAO at REF; the search decides where the sign reader trips.
let trip_uv = -1e6 * trip
let balance_uv = -1e6 * balance
let residual = trip_uv - balance_uv
let gain_db = 20 * log10(comparator_gain)
echo comparator_trip_uv = $&trip_uv
echo comparator_balance_uv = $&balance_uv
echo comparator_residual_uv = $&residual
echo comparator_gain_db = $&gain_db

* Recovery: the sign read at the 10 us edge must already follow the small input set at 5 us.
* The figure is the time from that edge to the last flip of the sign, or a whole period if the
* sign is still wrong when it is read.
set trip_v = $&trip
set recovery_up = 5
set recovery_down = 5
alter vplant dc = $trip_v
tran 20n 10.2u
meas tran before find v(sign_n) at = 4.99u
meas tran after find v(sign_n) at = 9.99u
if abs(after - before) > $threshold
  meas tran last when v(sign_n) = $threshold cross = LAST from = 4.99u to = 9.99u
  let recovery = 1e6 * (last - 5e-6)
  set recovery_up = $&recovery
end
alterparam direction = -1
reset
alter vplant dc = $trip_v
tran 20n 10.2u
meas tran before find v(sign_n) at = 4.99u
meas tran after find v(sign_n) at = 9.99u
if abs(after - before) > $threshold
  meas tran last when v(sign_n) = $threshold cross = LAST from = 4.99u to = 9.99u
  let recovery = 1e6 * (last - 5e-6)
  set recovery_down = $&recovery
end
echo comparator_recovery_up_us = $recovery_up
echo comparator_recovery_down_us = $recovery_down
alterparam direction = 1

* In use at the same code the half-unit cell sits on AUXP. The unloaded balance is taken in use
* too, with the OTA cut off from the network, so the half unit drops out of the difference. B
* then sits (REF - rail)/9 off the rail while A stays on it, so the sweep is centred on that gap.
alterparam cal = 0
alterparam tie = 1e9
reset
op
let gap = v(bg) - v(a)
let start = gap - 3e-3
let stop = gap + 3e-3
dc vplant $&start $&stop 40e-6
meas dc coarse_use when v(ota_out) = 0.9
let start = coarse_use - 60e-6
let stop = coarse_use + 60e-6
dc vplant $&start $&stop 0.4e-6
let differential = v(bg) - v(ota_inn)
meas dc own find differential when v(ota_out) = 0.9
set own = $&own

* closed loop at gain 8 with no drop: now the OTA also drives (OTAO - A)/RF into the network
alterparam tie = 1e-3
reset
op
let differential = v(bg) - v(a)
let noise_gain = 9 / 8
let load_term = -1e6 * noise_gain * (differential - ($own))
let closed_loop = 1e6 * (v(out) - v(ref)) / 8
let rest = closed_loop + 1e6 * noise_gain * differential
echo load_term_g8_uv = $&load_term
echo offset_in_use_g8_uv = $&closed_loop
echo network_term_g8_uv = $&rest
.endc
.end
