* ELBA trim DAC range and step, seen at the input through the closed loop at gain 64
.include $ROOT/spice/elba_core.spice
.include $ROOT/benches/core_fixture.spice

.param gsel1=1 gsel0=1 cal=0 iload=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param rail_level={vrail}

vdd vdd 0 {vdd}
vrail rail 0 {rail_level}
xdut vdd 0 inp inn ref out ibias 0 en g1 g0 cal t6 t5 t4 t3 t2 t1 t0 sign_n elba_core
vin rail inpx 0

.control
* input-referred offset at a trim code: (OUT - REF)/64 with no shunt drop
foreach code 64 63 0 127 104 24
  let rest = $code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2^$bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    alterparam b{$bit} = $&level
  end
  reset
  op
  let vos = 1e6 * (v(out) - v(ref)) / 64
  set vos_{$code} = $&vos

  * input pin currents at mid-scale, through the 1 ohm sense lines
  if $code = 64
    let input_difference = 1e6 * ((v(sn) - v(inn)) - (v(inpx) - v(inp)))
    set input_difference = $&input_difference
    let input_inp = 1e6 * (v(inpx) - v(inp))
    let input_inn = 1e6 * (v(sn) - v(inn))
    set input_inp = $&input_inp
    set input_inn = $&input_inn
  end
end

let vos_pre = ($vos_64)
let lsb = (($vos_127) - ($vos_0)) / 127
let low = ($vos_0) / 1e3
let high = ($vos_127) / 1e3
let step_mid = ($vos_64) - ($vos_63)
echo vos_pre_uv = $&vos_pre
echo trim_lsb_uv = $&lsb
echo trim_min_mv = $&low
echo trim_max_mv = $&high
echo trim_step_mid_uv = $&step_mid
echo input_current_diff_ua = $input_difference
echo input_current_inp_ua = $input_inp
echo input_current_inn_ua = $input_inn

* a 5 mV trim step (code 64 to 104) at both ends of the rail: its change is an offset
* that comes back when the rail moves after calibration
foreach rail 0.8 1.0
  foreach code 64 104
    let rest = $code
    foreach bit 6 5 4 3 2 1 0
      let weight = 2^$bit
      let level = floor(rest / weight)
      let rest = rest - level * weight
      alterparam b{$bit} = $&level
    end
    alterparam rail_level = $rail
    reset
    op
    let vos = 1e6 * (v(out) - v(ref)) / 64
    set step_{$code} = $&vos
  end
  let trim_step = ($step_104) - ($step_64)
  if $rail = 0.8
    set trim_step_low = $&trim_step
  else
    set trim_step_high = $&trim_step
  end
end
let rail_shift = ($trim_step_high) - ($trim_step_low)
echo trim_rail_shift_uv = $&rail_shift
.endc
.end
