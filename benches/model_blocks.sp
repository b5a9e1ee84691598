* ELBA model parameters: closed-loop gain, trim weights, half unit, comparator residual and noise
* Template of elba/model_bench.py, which fills in the words between at signs.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/elba_core.spice
.include @ROOT@/benches/core_fixture.spice

.param gsel1=0 gsel0=0 cal=0 iload=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param plant=0 servo=0 on_sign=0

vdd vdd 0 {vdd}
vrail rail 0 {vrail}
vin rail inpx dc 0 ac 1

* the core with its inverting gate brought out, and the OTA tied to what it drives
xdut vdd 0 inp inn ref out ibias clk en g1 g0 cal t6 t5 t4 t3 t2 t1 t0 sign_n
+ ota_out otao ota_inn a bg bg elba_core_open
vtie ota_out otao 0

* Planted input between A and the inverting gate. With servo = 1 the bench source settles the
* OTA's output on REF's 0.9 V (balance), or SIGN_N on VDD/2 (trip), in one operating point
* instead of the comparator bench's fine DC sweeps.
bplant ota_inn a v = {plant} + {100 * servo} * ((1 - {on_sign}) * (v(ota_out) - 0.9) - {on_sign} * (v(sign_n) - {vdd / 2}))

* CLK low: Scc open, the comparator at full gain as in the second half of each bit
vclk clks 0 0
xbclk clks 0 0 vb vb clk sky130_fd_sc_hd__buf_2

.control
* closed-loop gain of each step, from an eighth of full scale to full scale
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
  foreach share 0.125 1
    let current = $share * 8e-3 * 64 / $gain / 1e-3
    alterparam iload = $&current
    reset
    op
    let out_level = v(out)
    let drop = v(rail) - v(sn)
    set out_{$share} = $&out_level
    set drop_{$share} = $&drop
  end
  let slope = (($out_1) - ($out_0.125)) / (($drop_1) - ($drop_0.125))
  echo gain_g{$gain} = $&slope
end
alterparam iload = 0

* trim at gain 64 in use: each bit alone from code 0, and each lower bit on top of mid-scale
foreach code 0 1 2 4 8 16 32 64 65 66 68 72 80 96
  let rest = $code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2^$bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    alterparam b{$bit} = $&level
  end
  reset
  op
  let output = v(out) - v(ref)
  echo use_output_{$code} = $&output
end

* a 1 mV plant at mid-scale gives the plant's scale at the input
alterparam b6 = 1
foreach bit 5 4 3 2 1 0
  alterparam b{$bit} = 0
end
alterparam plant = 1e-3
reset
op
let output = v(out) - v(ref)
echo use_output_plant = $&output
alterparam plant = 0

* calibration at mid-scale: balance, then trip
alterparam cal = 1
alterparam servo = 1
reset
op
let planted = v(ota_inn) - v(a)
echo cal_balance = $&planted
echo cal_balance_out = $&v(ota_out)
alterparam on_sign = 1
reset
op
let planted = v(ota_inn) - v(a)
let level = v(sign_n) / v(vdd)
echo cal_trip = $&planted
echo cal_trip_sign = $&level
alterparam servo = 0
alterparam on_sign = 0
alterparam cal = 0

* input noise at gain 64
reset
noise v(out) vin dec 10 100 1meg 0
setplot previous
set wr_vecnames
set wr_singlescale
wrdata model_noise.dat inoise_spectrum
.endc
.end
