bias block: operating point and supply-ramp start-up at tt

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.sp
.temp 27
.param supply=1.8

* SUPPLY RAMP
vsupply vdd_source 0 dc {supply} pwl(0 0 1u {supply})
rsupply vdd_source vdd 1

* REFERENCE CURRENT
* The source ramps with the supply, as an on-chip reference would.
iref 0 iref_node dc 10u pwl(0 0 1u 10u)
rref_shunt iref_node 0 100meg
cref_pin iref_node 0 1p
rref_series iref_node ibias 1k

* COMMON MODE
vcm_source vcm_drive 0 0.6
rcm vcm_drive vcm 1k

xdut ibias vcm vbp vdd 0 bias

* AMPLIFIER MIRRORS
* One 500 um gate stands for every vbp mirror in the amplifier (1 uA/um, about 500 uA).
* It is split into 20 um fingers because a single 500 um finger lies outside the
* width bins of the kit and mirrors 2.5% low.
xload load_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=1 nf=25 ad=145 as=145 pd=1014.5 ps=1014.5
vload_meter load_drain load_node 0
rload load_node 0 1k

.control
set num_threads=1
save v(vbp) v(ibias) v(vcm) v(vdd) i(vload_meter) i(vsupply) @m.xdut.xpdiode.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.msky130_fd_pr__nfet_01v8[id]

* OPERATING POINT
op
print v(vbp) v(ibias) v(vcm) i(vload_meter) i(vsupply) @m.xdut.xpdiode.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.msky130_fd_pr__nfet_01v8[id]

* START-UP FROM A SUPPLY RAMP
tran 2n 10u 0 5n
let diode_current = @m.xdut.xpdiode.msky130_fd_pr__pfet_01v8[id]
let load_current = i(vload_meter)
meas tran vbp_final find v(vbp) at=10u
meas tran diode_final find diode_current at=10u
meas tran load_final find load_current at=10u
meas tran load_early find load_current at=2u
meas tran vcm_final find v(vcm) at=10u
let load_error = abs(load_current / load_final - 1)
meas tran load_settled when load_error=0.01 fall=last
print vbp_final diode_final load_final load_early vcm_final load_settled
.endc

.end
