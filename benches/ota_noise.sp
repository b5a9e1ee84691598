* ELBA OTA alone: input-referred noise at 100 kHz as a unity-gain follower with the gain-64 load
.include $ROOT/build/netlist/elba_bias.spice

vdd vdd 0 {vdd}

* input at the rail level, the noise reference
vrail rail 0 {vrail}
vin inp rail dc 0 ac 1

* bias current from a kit mirror on the bench supply
.include $ROOT/benches/bias_source.spice

* control levels through kit cells: enabled, in use
vhigh highs 0 {vdd}
vlow lows 0 0
xbh highs 0 0 vb vb high sky130_fd_sc_hd__buf_2
xbl lows 0 0 vb vb low sky130_fd_sc_hd__buf_2
xbias vdd 0 ibias nbias pbias pcas high low elba_bias

* aux gates on the rail through two network units, as the DAC loads leave them
xrap auxp rail 0 sky130_fd_pr__res_high_po_5p73 l=16.5 mult=1
xran auxn rail 0 sky130_fd_pr__res_high_po_5p73 l=16.5 mult=1

* follower, loaded as at gain 64: the network (65 units to REF) and the sign reader
xdut vdd 0 inp otao auxp auxn otao nbias pbias pcas low high low high elba_ota
vref ref 0 0.9
xload otao ref 0 sky130_fd_pr__res_high_po_5p73 l={65*16.5} mult=1
xsign otao otao low 0 0 vdd vdd sign_n sky130_fd_sc_hd__nand3_1

.control
noise v(otao) vin lin 1 100k 100k 1
setplot noise1
let vn = 1e9 * inoise_spectrum
echo vn_100k_nv = $&vn
.endc
.end
