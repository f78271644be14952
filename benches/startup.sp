censettle startup: the bias lines and the held output from the supply ramp, input at 0.9 V
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/startup.sp
.options reltol=1e-4 vntol=1e-7 method=gear
.tran 0.1n {tstop} 0 0.1n

.control
save v(vout) v(xdut.phi2) v(phi2e) v(xdut.vbp5) v(xdut.vbp7) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(xdut.phi2) v(phi2e) v(xdut.vbp5) v(xdut.vbp7) v(vdd)
.endc
.end
