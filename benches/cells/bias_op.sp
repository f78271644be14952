bias: both bias lines, their diodes, M5 and M7 currents, the sinks' headroom and the lines' settling after a supply ramp, in the macro in track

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
save v(vdd) v(xdut.vbp5) v(xdut.vbp7) v(vcm) v(ibias) v(vout)
+ @m.xdut.xbias.xpdiode5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xpdiode7.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xota.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8[id]
+ v(xdut.xbias.sref) v(xdut.xbias.ssink0) v(xdut.xbias.ssink2)
+ @m.xdut.xbias.xsink0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xsink2.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 20u 0 20n

* SETTLED VALUES AT 20 US
let last = length(v(vdd)) - 1
let diode5_current = abs(@m.xdut.xbias.xpdiode5.msky130_fd_pr__pfet_01v8[id])
let diode7_current = abs(@m.xdut.xbias.xpdiode7.msky130_fd_pr__pfet_01v8[id])
let m5_current = abs(@m.xdut.xota.xm5.msky130_fd_pr__pfet_01v8[id])
let m7_current = abs(@m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8[id])
let vdd_final = v(vdd)[last]
let vbp5_v = v(xdut.vbp5)[last]
let vbp7_v = v(xdut.vbp7)[last]
let vsg_diode5_v = vdd_final - vbp5_v
let vsg_diode7_v = vdd_final - vbp7_v
let vcm_v = v(vcm)[last]
let ibias_pin_v = v(ibias)[last]
let out_v = v(vout)[last]
let reference_ua = (vdd_final - ibias_pin_v) / 10meg * 1e6 + 10
let diode5_ua = diode5_current[last] * 1e6
let diode7_ua = diode7_current[last] * 1e6
let diode_ua = diode5_ua + diode7_ua
let m5_ua = m5_current[last] * 1e6
let m7_ua = m7_current[last] * 1e6
let ota_ua = m5_ua + m7_ua
let reference_source_v = v(xdut.xbias.sref)[last]
let degeneration_kohm = reference_source_v / reference_ua * 1e3
let sink5_vdsat = @m.xdut.xbias.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
let sink7_vdsat = @m.xdut.xbias.xsink2.msky130_fd_pr__nfet_01v8[vdsat]
let sink5_headroom_v = vbp5_v - v(xdut.xbias.ssink0)[last] - sink5_vdsat[last]
let sink7_headroom_v = vbp7_v - v(xdut.xbias.ssink2)[last] - sink7_vdsat[last]
let diode_gain = diode_ua / reference_ua
let m5_gain = m5_ua / diode5_ua
let m7_gain = m7_ua / diode7_ua
let ota_gain = ota_ua / diode_ua
echo vbp5_v = $&vbp5_v
echo vbp7_v = $&vbp7_v
echo vsg_diode5_v = $&vsg_diode5_v
echo vsg_diode7_v = $&vsg_diode7_v
echo vcm_v = $&vcm_v
echo ibias_pin_v = $&ibias_pin_v
echo out_v = $&out_v
echo reference_ua = $&reference_ua
echo diode5_ua = $&diode5_ua
echo diode7_ua = $&diode7_ua
echo diode_ua = $&diode_ua
echo m5_ua = $&m5_ua
echo m7_ua = $&m7_ua
echo ota_ua = $&ota_ua
echo reference_source_v = $&reference_source_v
echo degeneration_kohm = $&degeneration_kohm
echo sink5_headroom_v = $&sink5_headroom_v
echo sink7_headroom_v = $&sink7_headroom_v
echo diode_gain = $&diode_gain
echo m5_gain = $&m5_gain
echo m7_gain = $&m7_gain
echo ota_gain = $&ota_gain

* START-UP
* Times from the start of the ramp: each line's vsg (vdd minus the line) last within
* 1 mV of its final value, and M7's current last within 1% of its final value.
let vsg5_error = abs(v(vdd) - v(xdut.vbp5) - vsg_diode5_v)
let vsg7_error = abs(v(vdd) - v(xdut.vbp7) - vsg_diode7_v)
let m7_error = abs(m7_current / m7_current[last] - 1)
meas tran vbp5_settle_time when vsg5_error=1m cross=last
meas tran vbp7_settle_time when vsg7_error=1m cross=last
meas tran startup_time when m7_error=0.01 cross=last
meas tran m7_current_18us find m7_current at=18u
let vbp5_settle_ns = vbp5_settle_time * 1e9
let vbp7_settle_ns = vbp7_settle_time * 1e9
let startup_us = startup_time * 1e6
let m7_drift_pct = 100 * abs(m7_current[last] / m7_current_18us - 1)
echo vbp5_settle_ns = $&vbp5_settle_ns
echo vbp7_settle_ns = $&vbp7_settle_ns
echo startup_us = $&startup_us
echo m7_drift_pct = $&m7_drift_pct
.endc

.end
