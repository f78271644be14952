censettle offset: held output minus input at 0.9 V, one mismatch sample
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/offset.sp
.options reltol=1e-4 vntol=1e-7 method=gear
.tran 0.1n {tstop} 0 0.1n

.control
save v(vout) v(xdut.phi2) v(phi2e) v(xdut.x) v(vcm)
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(vout) v(xdut.phi2) v(phi2e) v(xdut.x) v(vcm)
.endc
.end
