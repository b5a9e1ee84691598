* ELBA loop gain and phase margin at gains 8 and 64, and the OTA's mirror pole against its unity-gain frequency
.include $ROOT/spice/elba_core.spice
.include $ROOT/benches/core_fixture.spice

.param gsel1=0 gsel0=0 cal=0 iload=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param probe_v=1 probe_i=0 probe_gate=0 probe_mirror=0
.param rail_level={vrail}

vdd vdd 0 {vdd}
vrail rail 0 {rail_level}
vin rail inpx 0

* Middlebrook probe between the OTA output and what it drives, and a balanced source across the gates
xdut vdd 0 inp inn ref out ibias 0 en g1 g0 cal t6 t5 t4 t3 t2 t1 t0 sign_n
+ otao_drive otao ota_inn a ota_inp bg elba_core_open
vprobe otao otao_drive dc 0 ac {probe_v}
iprobe 0 otao_drive dc 0 ac {probe_i}
vgaten ota_inn a dc 0 ac {-probe_gate/2}
vgatep ota_inp bg dc 0 ac {probe_gate/2}

* test current into the mirror's diode node, for its pole
imirror 0 xdut.xota.mir dc 0 ac {probe_mirror}

.control
save otao otao_drive ota_inn ota_inp xdut.xota.mir vprobe#branch

* both ends of the rail range; each row's figure is the worse end
foreach rail 0.8 1.0
  alterparam rail_level = $rail
  if $rail = 0.8
    set end = low
  else
    set end = high
  end

  foreach gain 8 64
    if $gain = 8
      alterparam gsel1 = 0
      alterparam gsel0 = 0
    else
      alterparam gsel1 = 1
      alterparam gsel0 = 1
    end

    * voltage injection at OTAO
    alterparam probe_v = 1
    alterparam probe_i = 0
    alterparam probe_gate = 0
    alterparam probe_mirror = 0
    reset
    ac dec 40 1k 1g
    let v_drive = v(otao_drive)
    let v_load = v(otao)
    set voltage_plot = $curplot

    * current injection at OTAO
    alterparam probe_v = 0
    alterparam probe_i = 1
    reset
    ac dec 40 1k 1g
    let i_load = -i(vprobe)
    let t_voltage = -{$voltage_plot}.v_drive / {$voltage_plot}.v_load
    let t_current = (1 - i_load) / i_load
    let loop_gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)

    let magnitude = db(loop_gain)
    let phase = 180 * cph(loop_gain) / pi
    meas ac f_cross when magnitude = 0 fall = 1
    meas ac phase_cross find phase at = f_cross
    let margin = 180 + phase_cross
    let low_loop = magnitude[0]
    let f_cross_mhz = f_cross / 1e6
    echo pm_g{$gain}_{$end}_deg = $&margin
    echo f_cross_g{$gain}_{$end}_mhz = $&f_cross_mhz
    echo loop_1k_g{$gain}_{$end}_db = $&low_loop
    if $gain = 8
      set margin_8 = $&margin
    else
      set margin_64 = $&margin
    end

    * The OTA's own transfer with its real load: sources at the gates leave the output free, so
    * OTAO over the gate difference is the loaded open-loop gain
    alterparam probe_i = 0
    alterparam probe_gate = 1
    reset
    ac dec 40 1k 1g
    let input = v(ota_inp) - v(ota_inn)
    let ota_gain = db(v(otao_drive) / input)
    meas ac f_unity when ota_gain = 0 fall = 1
    let ota_gain_1k = ota_gain[0]
    let f_unity_mhz = f_unity / 1e6
    echo ota_gain_1k_g{$gain}_{$end}_db = $&ota_gain_1k
    echo f_unity_g{$gain}_{$end}_mhz = $&f_unity_mhz

    if $gain = 8
      set f_unity_8 = $&f_unity
    else
      set f_unity_64 = $&f_unity
    end
  end

  * The mirror node's impedance is 1/gm of the diode up to the mirror pole. The loop holds it
  * down below its crossover, so the plateau above that is the reference for the 3 dB point.
  * Gain 64 puts the crossover lowest, under 1 MHz, where it leaves the plateau flat.
  alterparam probe_gate = 0
  alterparam probe_mirror = 1
  reset
  ac dec 40 1k 1g
  let mirror = db(v(xdut.xota.mir))
  let mirror_corner = vecmax(mirror) - 3
  meas ac f_mirror when mirror = $&mirror_corner fall = last
  let f_mirror_mhz = f_mirror / 1e6
  echo f_mirror_{$end}_mhz = $&f_mirror_mhz

  * the OTA must meet the rule with either network on OTAO, so the higher f_u counts
  let f_unity_high = $f_unity_8
  if $f_unity_64 > f_unity_high
    let f_unity_high = $f_unity_64
  end
  let ratio = f_mirror / f_unity_high
  echo mirror_pole_ratio_{$end} = $&ratio

  if $rail = 0.8
    set margin_8_low = $margin_8
    set margin_64_low = $margin_64
    set ratio_low = $&ratio
  else
    set margin_8_high = $margin_8
    set margin_64_high = $margin_64
    set ratio_high = $&ratio
  end
end

let margin_8 = $margin_8_low
if $margin_8_high < margin_8
  let margin_8 = $margin_8_high
end
let margin_64 = $margin_64_low
if $margin_64_high < margin_64
  let margin_64 = $margin_64_high
end
let ratio = $ratio_low
if $ratio_high < ratio
  let ratio = $ratio_high
end
echo pm_g8_deg = $&margin_8
echo pm_g64_deg = $&margin_64
echo mirror_pole_ratio = $&ratio
.endc
.end
