* ELBA closed-loop gain error at each gain step, untrimmed
.include $ROOT/spice/elba_core.spice
.include $ROOT/benches/core_fixture.spice

.param gsel1=0 gsel0=0 cal=0 iload=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param rail_level={vrail}

vdd vdd 0 {vdd}
vrail rail 0 {rail_level}
xdut vdd 0 inp inn ref out ibias 0 en g1 g0 cal t6 t5 t4 t3 t2 t1 t0 sign_n elba_core
vin rail inpx 0

.control
* every gain at both ends of the rail range, each figure the worse of the two
foreach gain 8 16 32 64
  if $gain = 8
    alterparam gsel1 = 0
    alterparam gsel0 = 0
  end
  if $gain = 16
    alterparam gsel1 = 0
    alterparam gsel0 = 1
  end
  if $gain = 32
    alterparam gsel1 = 1
    alterparam gsel0 = 0
  end
  if $gain = 64
    alterparam gsel1 = 1
    alterparam gsel0 = 1
  end

  foreach rail 0.8 1.0
    alterparam rail_level = $rail
    if $rail = 0.8
      set end = low
    else
      set end = high
    end

    * drops of an eighth, a half and all of full scale (8 mV at gain 64, 64 mV at gain 8)
    foreach share 0.125 0.5 1
      let current = $share * 8e-3 * 64 / $gain / 1e-3
      alterparam iload = $&current
      reset
      op
      let out_level = v(out)
      let drop = v(rail) - v(sn)
      set out_{$share} = $&out_level
      set drop_{$share} = $&drop
    end

    * gain from a small drop to full scale
    let slope = (($out_1) - ($out_0.125)) / (($drop_1) - ($drop_0.125))
    let error = 100 * (slope / $gain - 1)
    echo err_g{$gain}_{$end}_pct = $&error

    * full scale against the line through the two smaller drops, as a share of the output step
    let slope_low = (($out_0.5) - ($out_0.125)) / (($drop_0.5) - ($drop_0.125))
    let expected = ($out_0.125) + slope_low * (($drop_1) - ($drop_0.125))
    let fs_error = 100 * (($out_1) - expected) / ($gain * ($drop_1))
    echo fs_err_g{$gain}_{$end}_pct = $&fs_error

    * pair and tail headroom at full scale
    let m1_margin = 1e3 * (@m.xdut.xopen.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xopen.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let m5_margin = 1e3 * (@m.xdut.xopen.xota.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])

    if $rail = 0.8
      set error_low = $&error
      set fs_error_low = $&fs_error
      set m1_low = $&m1_margin
      set m5_low = $&m5_margin
    else
      set error_high = $&error
      set fs_error_high = $&fs_error
      set m1_high = $&m1_margin
      set m5_high = $&m5_margin
    end
  end

  let error = $error_low
  if abs($error_high) > abs(error)
    let error = $error_high
  end
  echo err_g{$gain}_pct = $&error
  let fs_error = $fs_error_low
  if abs($fs_error_high) > abs(fs_error)
    let fs_error = $fs_error_high
  end
  echo fs_err_g{$gain}_pct = $&fs_error

  * pair and tail headroom at gain 64, the lower of the two rails
  if $gain = 64
    let m1_margin = $m1_low
    if $m1_high < m1_margin
      let m1_margin = $m1_high
    end
    let m5_margin = $m5_low
    if $m5_high < m5_margin
      let m5_margin = $m5_high
    end
    echo m1_vds_margin_mv = $&m1_margin
    echo m5_vds_margin_mv = $&m5_margin
  end
end

* The network's ratio mismatch turns the rail's distance from REF into an input offset that
* calibration never sees, since both gates sit on A then. Gain 8, no drop, trim held.
alterparam gsel1 = 0
alterparam gsel0 = 0
alterparam iload = 0
foreach rail 0.8 1.0
  alterparam rail_level = $rail
  reset
  op
  let vos = 1e6 * (v(out) - v(ref)) / 8
  if $rail = 0.8
    set vos_low = $&vos
  else
    set vos_high = $&vos
  end
end
let cm_shift = (($vos_high) - ($vos_low)) / 2
echo cm_shift_g8_uv = $&cm_shift
.endc
.end
