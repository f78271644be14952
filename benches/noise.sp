censettle noise: X's charge weight from a held vcm move, then track and hold .noise of every source at code 8
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.param track=1
.param xweight=1
.include $ROOT/benches/fixture.sp

* CLOCK AND INPUT
* The dc value sets the phase of .op and .noise. The transient clocks six samples at
* 0.9 V from 300 ns, as the schedule of censettle.benches.noise reads them.
vclk clk_source 0 dc {vdd * track} pwl(0n 0 300n 0 300.2n {vdd} 350n {vdd} 350.2n 0 400n 0 400.2n {vdd}
+ 450n {vdd} 450.2n 0 500n 0 500.2n {vdd} 550n {vdd} 550.2n 0 600n 0 600.2n {vdd} 650n {vdd} 650.2n 0
+ 700n 0 700.2n {vdd} 750n {vdd} 750.2n 0 800n 0 800.2n {vdd} 850n {vdd} 850.2n 0 900n 0 900.2n {vdd})
vinput vin_source 0 dc 0.9 ac 0

* VCM MOVE ACROSS TWO SAMPLING INSTANTS
* 10 uA into the 1 kohm source raises vcm by 10 mV from just after the read at 600 ns
* until the hold of sample 3 has begun, and lowers it by 10 mV across sample 4. X moves
* back with vcm before each read, so the held output moves by the weight times X's move.
ivcm_move 0 vcm dc 0 pwl(0 0 606n 0 607n 10u 656n 10u 657n 0 706n 0 707n -10u 756n -10u 757n 0)

* In hold X has no DC path. A noiseless 1 Gohm to the output through a 0.3 V shift
* stands in for the charge on Cs, so the hold operating point has X at vcm and the
* output at the 0.9 V sample. Its pole with Cs lies near 40 Hz, below the integration.
* The port is named vout here, since xdut.vout would be a new, floating node.
vhold_shift vout hold_level dc {0.3 * (1 - track)}
rhold_level hold_level xdut.x 1e9 noisy=0

* S1's bootstrap capacitor has no DC state either. In the track operating point a
* noiseless 1 Gohm holds its top plate, and so S1's gate, at the level plus the 0.85
* vdd that it carries in track, as in the transient.
vboot_charge boot_level vin dc {0.85 * vdd * track}
rboot_level boot_level xdut.xsampler.top 1e9 noisy=0

* WEIGHTED PLATES
* v(weighted) = v(b) - xweight v(x), noiseless. Each source's power at this node is
* quadratic in xweight, so three weights give it exactly at the measured weight.
eplate weighted minus_x xdut.b 0 1
eweight 0 minus_x xdut.x 0 {xweight}

.control
* TRACK
op
wrdata op_track.txt v(xdut.x) v(vcm)
noise v(weighted) vinput dec 20 1k 10g 1
setplot noise1
wrdata noise_track_1.txt onoise_spectrum
setplot noise2
print all > terms_track_1.txt
alterparam xweight=1.5
reset
noise v(weighted) vinput dec 20 1k 10g 1
setplot noise3
wrdata noise_track_1.5.txt onoise_spectrum
setplot noise4
print all > terms_track_1.5.txt
alterparam xweight=2
reset
noise v(weighted) vinput dec 20 1k 10g 1
setplot noise5
wrdata noise_track_2.txt onoise_spectrum
setplot noise6
print all > terms_track_2.txt

* HOLD
alterparam track=0
reset
op
wrdata op_hold.txt v(xdut.x) v(vcm)
noise v(vout) vinput dec 20 1k 10g 1
setplot noise7
wrdata noise_hold.txt onoise_spectrum
setplot noise8
print all > terms_hold.txt

* WEIGHT RECORD
alterparam track=1
reset
option reltol=1e-4 vntol=1e-7 method=gear
save v(vout) v(xdut.phi1e) v(phi2e) v(xdut.x) v(vcm)
tran 0.1n 905n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata weight.txt v(vout) v(xdut.phi1e) v(phi2e) v(xdut.x) v(vcm)
.endc
.end
