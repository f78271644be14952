censettle step: held error and settling after full-scale steps at code 8
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/step.sp
.options reltol=1e-5 vntol=1e-8 method=gear
.tran 0.1n {tstop} 0 100p

.control
save v(vout) v(xdut.phi2) v(phi2e) i(vsupply)
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vout) v(xdut.phi2) v(phi2e) i(vsupply)
.endc
.end
