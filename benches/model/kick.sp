censettle model: the sampler's kick on b and X between phi1e falling and phi2 rising, at three levels, code 8
* The macro starts from its operating point in track, so every source here is DC
* behind the fixture's own source resistances. S1's bootstrapped gate has no DC state,
* so a first hold charges the bootstrap and a full track phase follows before the
* falling clock edge of the kick. Only the window around that edge is written. S1's
* channel charge lands on b and, through Cs, on X while the loop is open, which is
* what the model's hold start needs.
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param level=0.9

* SUPPLY AND REFERENCES
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.2
ibias_source vdd ibias dc 10u
rbias_source vdd ibias 10meg
cbias_source ibias 0 0.5p
vvcm vcm_source 0 dc 0.6
rvcm vcm_source vcm 1k

* CLOCK AND LEVEL
vclk clk_source 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 26n 0 26.2n {vdd} 80n {vdd} 80.2n 0)
rclk clk_source clk 100
vinput vin_source 0 dc {level}
rinput vin_source vin 100

* CODE 8
vcode3 code3 0 dc {vdd}
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0

xdut vdd 0 vin vcm ibias clk code3 code2 code1 code0 vout phi2e phi2eb censettle

* CONVERTER SAMPLING SWITCH AND CAPACITOR
xadc_n vout phi2e adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_p vout phi2eb adc_top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xadc_cap adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.options reltol=1e-5 vntol=1e-8 method=gear
.control
set wr_singlescale
set wr_vecnames
foreach level 0.5 0.9 1.3
  alterparam level=$level
  reset
  tran 5p 95n 79n 10p
  wrdata kick_$level v(xdut.b) v(xdut.x) v(xdut.phi1e) v(xdut.phi2) v(vin) v(vout)
end
.endc
.end
