* ELBA trim search on transistors at planted offsets, one bit at a time as elba_cal decides it
* Template of elba/model_bench.py, which fills in the words between at signs.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/elba_core.spice
.include @ROOT@/benches/core_fixture.spice

.param gsel1=1 gsel0=1 cal=1 iload=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param plant=0

vdd vdd 0 {vdd}
vrail rail 0 {vrail}
vin rail inpx 0

* the core in calibration with a planted input between A and the inverting gate
xdut vdd 0 inp inn ref out ibias clk en g1 g0 cal t6 t5 t4 t3 t2 t1 t0 sign_n
+ ota_out otao ota_inn a bg bg elba_core_open
vtie ota_out otao 0
vplant ota_inn a dc {plant}

* CLK low: Scc open and the comparator at full gain, as in the second half of each bit, so SIGN_N
* stands as elba_cal samples it at the rising edge. With CLK high Scc ties X1 to OTAO and SIGN_N
* sits between the rails.
vclk clks 0 0
xbclk clks 0 0 vb vb clk sky130_fd_sc_hd__buf_2

.control
let index = 0
foreach planted @PLANTS@
  alterparam plant = $planted
  set index = $&index

  * MSB first: the trial sets the bit, and SIGN_N high keeps it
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
    op
    let level = v(sign_n) / v(vdd)
    echo sign_{$index}_{$trial_bit} = $&level
    if level > 0.5
      let code = trial
    end
  end
  echo transistor_code_{$index} = $&code
  let index = index + 1
end
.endc
.end
