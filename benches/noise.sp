censettle noise: track and hold .noise of every source at code 8
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.param track=1
.include $ROOT/benches/fixture.sp
vclk clk_source 0 dc {vdd * track}
vinput vin_source 0 dc 0.9 ac 0

* In hold X has no DC path. 1 Tohm to the output gives it the level that S4
* left there and is silent below 0.1 Hz.
rhold_level xdut.x xdut.vout 1e12

.control
noise v(xdut.b, xdut.x) vinput dec 20 1k 10g
setplot noise1
wrdata noise_track.txt onoise_spectrum
alterparam track=0
reset
noise v(vout) vinput dec 20 1k 10g
setplot noise3
wrdata noise_hold.txt onoise_spectrum
.endc
.end
