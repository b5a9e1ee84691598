* ELBA closed-loop response at gain 64 into 2 pF: bandwidth, PSRR, CMRR and swing, and the gain curves of every step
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

* IBIAS as the bench's kit mirror delivers it
let ibias_current = 1e6 * abs(@m.xmbo.msky130_fd_pr__pfet_01v8[id])
echo ibias_ua = $&ibias_current

ac dec 40 1k 100meg
let response = db(v(out))
let flat = response[0]
let corner = flat - 3
meas ac f3db when response = $&corner fall = 1
let bw = f3db / 1e3
let flat_gain = 10^(flat / 20)
echo gain_lf = $&flat_gain
echo bw_g64_khz = $&bw

* closed-loop curve for the datasheet
set wr_vecnames
set wr_singlescale
let mag_db = db(v(out))
let phase_deg = 180 / pi * cph(v(out))
wrdata ac_gain_g64.dat mag_db phase_deg
set flat_db = $&flat

* PSRR: ripple on VDD and on the bench supply of the bias mirror and buffers together,
* so IBIAS moves only by the mirror's output conductance
alter vin ac = 0
alter vdd ac = 1
alter vbench ac = 1
ac lin 1 1k 1k
let supply_db = db(v(out))
let psrr = $flat_db - supply_db
echo psrr_g64_db = $&psrr

* CMRR: the rail moves INP and INN together
alter vdd ac = 0
alter vbench ac = 0
alter vrail ac = 1
ac lin 1 1k 1k
let common_db = db(v(out))
let cmrr = $flat_db - common_db
echo cmrr_g64_db = $&cmrr

* output swing: OUT where the incremental gain over 0.25 mV has fallen 1 % below its value
* at REF, found by bisection on single operating points because a DC sweep into the rails
* is many times slower
alter vin dc = -0.125m
op
let level = v(out)
set out_minus = $&level
alter vin dc = 0.125m
op
let level = v(out)
set out_plus = $&level
let slope_ref = abs(($out_plus) - ($out_minus)) / 0.25m
set slope_ref = $&slope_ref
foreach side 1 -1
  set inside = 6m
  set outside = 16m
  set found = 0
  repeat 7
    let trial = ($inside + $outside) / 2
    let lower = $side * trial - 0.125m
    let upper = $side * trial + 0.125m
    set trial = $&trial
    set upper = $&upper
    alter vin dc = $&lower
    op
    let level = v(out)
    set out_lower = $&level
    alter vin dc = $upper
    op
    let level = v(out)
    set out_upper = $&level
    let ratio = abs(($out_upper) - ($out_lower)) / 0.25m / $slope_ref
    if ratio > 0.99
      set inside = $trial
      let middle = (($out_upper) + ($out_lower)) / 2
      set swing = $&middle
      set found = 1
    else
      set outside = $trial
    end
  end
  * no figure at all when even 6 mV from REF is out of the linear range
  if $found = 1
    if $side = 1
      echo out_swing_low_v = $swing
    else
      echo out_swing_high_v = $swing
    end
  end
end
alter vin dc = 0

* offset before calibration at gain 64 and both rail ends, trim at mid-scale
foreach rail 0.8 1.0
  alter vrail dc = $rail
  op
  let vos = 1e6 * (v(out) - v(ref)) / 64
  if $rail = 0.8
    echo vos_pre_g64_low_uv = $&vos
  else
    echo vos_pre_g64_high_uv = $&vos
  end
end

* the other steps: curves, and the offset before calibration at gain 8
foreach step 32 16 8
  if $step = 32
    alterparam gsel1 = 1
    alterparam gsel0 = 0
  end
  if $step = 16
    alterparam gsel1 = 0
    alterparam gsel0 = 1
  end
  if $step = 8
    alterparam gsel1 = 0
    alterparam gsel0 = 0
  end
  reset
  ac dec 40 1k 100meg
  let mag_db = db(v(out))
  let phase_deg = 180 / pi * cph(v(out))
  wrdata ac_gain_g{$step}.dat mag_db phase_deg
end
foreach rail 0.8 1.0
  alter vrail dc = $rail
  op
  let vos = 1e6 * (v(out) - v(ref)) / 8
  if $rail = 0.8
    echo vos_pre_g8_low_uv = $&vos
  else
    echo vos_pre_g8_high_uv = $&vos
  end
end
.endc
.end
