censettle sine: coherent sine record of 64 held samples near Nyquist
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimulus/sine.sp
.options reltol=1e-5 vntol=1e-8 method=gear
.tran 0.1n {tstop} 0 100p

.control
save v(vout) v(xdut.phi2) v(phi2e)
run
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(vout) v(xdut.phi2) v(phi2e)
.endc
.end
