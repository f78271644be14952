censettle noise: track and hold .noise of every source at code 8
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.param track=1
.include $ROOT/benches/fixture.sp
vclk clk_source 0 dc {vdd * track}
vinput vin_source 0 dc 0.9 ac 0

* In hold X has no DC path. A noiseless 1 Gohm to the output gives it the level
* that S4 left there, with its pole near 80 Hz, below the integration. The port
* is named vout here, since xdut.vout would be a new, floating node.
rhold_level xdut.x vout 1e9 noisy=0

.control
op
wrdata op_track.txt v(xdut.x) v(vcm)
noise v(xdut.b, xdut.x) vinput dec 20 1k 10g
setplot noise1
wrdata noise_track.txt onoise_spectrum
alterparam track=0
reset
op
wrdata op_hold.txt v(xdut.x) v(vcm)
noise v(vout) vinput dec 20 1k 10g
setplot noise3
wrdata noise_hold.txt onoise_spectrum
.endc
.end
