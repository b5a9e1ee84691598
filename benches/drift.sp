* ELBA offset after calibration with the code held while the junction moves from 0 to 110 C and back
.include $ROOT/spice/elba_core.spice
.include $ROOT/benches/core_fixture.spice

.param gsel1=1 gsel0=1 cal=1 iload=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}
vrail rail 0 {vrail}
vin rail inpx 0
xdut vdd 0 inp inn ref out ibias clk en g1 g0 cal t6 t5 t4 t3 t2 t1 t0 sign_n elba_core

* CLK low: Scc open, so SIGN_N stands as elba_cal samples it
vclk clks 0 0
xbclk clks 0 0 vb vb clk sky130_fd_sc_hd__buf_2

* thermometer: about -1.05 mV/K, so 110 K moves it about 115 mV
ithermo 0 thermo 0.1u
xthermo thermo thermo 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
* A reset puts back the deck's .temp, so every reset below is followed by its own temperature.
set worst = 0
foreach calibrated 0 110
  if $calibrated = 0
    set moved = 110
  else
    set moved = 0
  end

  * search at gain 64 with the loop open, MSB first: the trial sets the bit, and SIGN_N high keeps it
  alterparam cal = 1
  alterparam gsel1 = 1
  alterparam gsel0 = 1
  let code = 0
  foreach trial_bit 6 5 4 3 2 1 0
    let trial = code + 2^$trial_bit
    let rest = trial
    foreach bit 6 5 4 3 2 1 0
      let weight = 2^$bit
      let level = floor(rest / weight)
      let rest = rest - level * weight
      alterparam b{$bit} = $&level
    end
    reset
    option temp = $calibrated
    op
    if v(sign_n) / v(vdd) > 0.5
      let code = trial
    end
  end
  echo code_at_{$calibrated}c = $&code

  * code held, loop closed: input offset at both gains, at both temperatures
  let rest = code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2^$bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    alterparam b{$bit} = $&level
  end
  alterparam cal = 0
  foreach read $calibrated $moved
    foreach gain 8 64
      if $gain = 8
        alterparam gsel1 = 0
        alterparam gsel0 = 0
      else
        alterparam gsel1 = 1
        alterparam gsel0 = 1
      end
      reset
      option temp = $read
      op
      let vos = 1e6 * (v(out) - v(ref)) / $gain
      let thermometer = 1e3 * v(thermo)
      echo vos_cal{$calibrated}c_read{$read}c_g{$gain}_uv = $&vos
      if $read = $moved
        if abs(vos) > abs($worst)
          set worst = $&vos
        end
      else
        set thermometer_cal = $&thermometer
      end
    end
  end

  * the move must be seen by a device, not only by the option
  let shift = abs(thermometer - $thermometer_cal)
  if shift < 100
    echo drift: thermometer moved only $&shift mV from $calibrated C to $moved C
    quit 1
  end
end
echo vos_moved_uv = $worst
.endc
.end
