censettle noise: track and hold .noise of every source at code 8
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.param track=1
.include $ROOT/benches/fixture.sp
vclk clk_source 0 dc {vdd * track}
vinput vin_source 0 dc 0.9 ac 0

* In hold X has no DC path. A noiseless 1 Gohm to the output through a 0.3 V shift
* stands in for the charge on Cs, so the hold operating point has X at vcm and the
* output at the 0.9 V sample. Its pole with Cs lies near 40 Hz, below the integration.
* The port is named vout here, since xdut.vout would be a new, floating node.
vhold_shift vout hold_level dc {0.3 * (1 - track)}
rhold_level hold_level xdut.x 1e9 noisy=0

.control
op
wrdata op_track.txt v(xdut.x) v(vcm)
noise v(xdut.b, xdut.x) vinput dec 20 1k 10g 1
setplot noise1
wrdata noise_track.txt onoise_spectrum
setplot noise2
print all > terms_track.txt
alterparam track=0
reset
op
wrdata op_hold.txt v(xdut.x) v(vcm)
noise v(vout) vinput dec 20 1k 10g 1
setplot noise3
wrdata noise_hold.txt onoise_spectrum
setplot noise4
print all > terms_hold.txt
.endc
.end
