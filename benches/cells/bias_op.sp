bias: vbp, diode, M5 and M7 currents, the sinks' headroom and the vbp filter's settling after a supply ramp, in the macro in track

.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.include $ROOT/benches/fixture.sp

* TRACK AT 0.9 V
* With the clock held high the amplifier follows vcm through S4, loaded by Cc and Rz at
* code 8, Cs, the wires and the converter's capacitor, as in track.
vclk clk_source 0 dc {vdd} pwl(0 0 100n {vdd})
vinput vin_source 0 dc 0.9 pwl(0 0 100n 0.9)

.control
set num_threads=1
save v(vdd) v(xdut.vbp) v(vcm) v(ibias) v(vout) @m.xdut.xbias.xpdiode.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xota.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8[id]
+ v(xdut.xbias.sref) v(xdut.xbias.ssink0) @m.xdut.xbias.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 20u 0 20n

* SETTLED VALUES AT 20 US
let last = length(v(vdd)) - 1
let diode_current = abs(@m.xdut.xbias.xpdiode.msky130_fd_pr__pfet_01v8[id])
let m5_current = abs(@m.xdut.xota.xm5.msky130_fd_pr__pfet_01v8[id])
let m7_current = abs(@m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8[id])
let vdd_final = v(vdd)[last]
let vbp_v = v(xdut.vbp)[last]
let vsg_diode_v = vdd_final - vbp_v
let vcm_v = v(vcm)[last]
let ibias_pin_v = v(ibias)[last]
let out_v = v(vout)[last]
let reference_ua = (vdd_final - ibias_pin_v) / 10meg * 1e6 + 10
let diode_ua = diode_current[last] * 1e6
let m5_ua = m5_current[last] * 1e6
let m7_ua = m7_current[last] * 1e6
let ota_ua = m5_ua + m7_ua
let reference_source_v = v(xdut.xbias.sref)[last]
let degeneration_kohm = reference_source_v / reference_ua * 1e3
let sink_vdsat = @m.xdut.xbias.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
let sink_headroom_v = vbp_v - v(xdut.xbias.ssink0)[last] - sink_vdsat[last]
let diode_gain = diode_ua / reference_ua
let m5_gain = m5_ua / diode_ua
let m7_gain = m7_ua / diode_ua
let ota_gain = ota_ua / diode_ua
echo vbp_v = $&vbp_v
echo vsg_diode_v = $&vsg_diode_v
echo vcm_v = $&vcm_v
echo ibias_pin_v = $&ibias_pin_v
echo out_v = $&out_v
echo reference_ua = $&reference_ua
echo diode_ua = $&diode_ua
echo m5_ua = $&m5_ua
echo m7_ua = $&m7_ua
echo ota_ua = $&ota_ua
echo reference_source_v = $&reference_source_v
echo degeneration_kohm = $&degeneration_kohm
echo sink_headroom_v = $&sink_headroom_v
echo diode_gain = $&diode_gain
echo m5_gain = $&m5_gain
echo m7_gain = $&m7_gain
echo ota_gain = $&ota_gain

* START-UP
* Times from the start of the ramp: vsg of the diode side (vdd minus vbp) last within
* 1 mV of its final value, and M7's current last within 1% of its final value.
let vsg = v(vdd) - v(xdut.vbp)
let vsg_error = abs(vsg - vsg_diode_v)
let m7_error = abs(m7_current / m7_current[last] - 1)
meas tran vbp_settle_time when vsg_error=1m cross=last
meas tran startup_time when m7_error=0.01 cross=last
meas tran m7_current_18us find m7_current at=18u
let vbp_settle_ns = vbp_settle_time * 1e9
let startup_us = startup_time * 1e6
let m7_drift_pct = 100 * abs(m7_current[last] / m7_current_18us - 1)
echo vbp_settle_ns = $&vbp_settle_ns
echo startup_us = $&startup_us
echo m7_drift_pct = $&m7_drift_pct
.endc

.end
