censettle op: hold operating point at 0.9 V and 1.3 V out, and the amplifier's open-loop DC gain, code 8
.include $ROOT/netlist/wires.sp
.include $ROOT/netlist/censettle.sp
.param code=8
.param level=0.9
.include $ROOT/benches/fixture.sp
vclk clk_source 0 dc 0
vinput vin_source 0 dc {level}

* HELD LEVEL
* X has no DC path in hold. A 100 Mohm path from the output through a shift of the level
* minus vcm stands in for the charge on Cs, so X sits at vcm and the output at the level.
* Its AC drives the loop for the gain, which is vout over vcm minus X whatever closes
* the loop around the amplifier.
vhold_shift vout hold_level dc {level - 0.6} ac 1
rhold_level hold_level xdut.x 1e8

* VDSSAT PROBES
* Copies of M1, M2, M5 and M7 at the amplifier's own node voltages, read for VDSsat only.
* The controlled sources draw nothing from the macro, and the copies keep the probes
* valid when the amplifier is simulated from its extraction, whose devices are renumbered.
ep_vdd p_vdd 0 vdd 0 1
ep_tail p_tail 0 xdut.xota.tail 0 1
ep_n1 p_n1 0 xdut.n1 0 1
ep_d2 p_d2 0 xdut.xota.d2 0 1
ep_vcm p_vcm 0 vcm 0 1
ep_x p_x 0 xdut.x 0 1
ep_vbp5 p_vbp5 0 xdut.vbp5 0 1
ep_vbp7 p_vbp7 0 xdut.vbp7 0 1
ep_vout p_vout 0 vout 0 1
xp1 p_n1 p_vcm p_tail p_vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.8 nf=80 ad=174 as=178.3 pd=1223 ps=1254
xp2 p_d2 p_x p_tail p_vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.8 nf=80 ad=174 as=178.3 pd=1223 ps=1254
xp5 p_tail p_vbp5 p_vdd p_vdd sky130_fd_pr__pfet_01v8 w=489 l=1 nf=24 ad=70.89 as=76.8 pd=495.7 ps=537
xp7 p_vout p_vbp7 p_vdd p_vdd sky130_fd_pr__pfet_01v8 w=1089 l=1 nf=45 ad=157.9 as=161.4 pd=1102.7 ps=1127.2

.control
foreach level 0.9 1.3
  alterparam level=$level
  reset
  op
  let m1_vsd = v(xdut.xota.tail) - v(xdut.n1)
  let m2_vsd = v(xdut.xota.tail) - v(xdut.xota.d2)
  let m5_vsd = v(vdd) - v(xdut.xota.tail)
  let m7_vsd = v(vdd) - v(vout)
  let m1_vdsat = abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m2_vdsat = abs(@m.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m5_vdsat = abs(@m.xp5.msky130_fd_pr__pfet_01v8[vdsat])
  let m7_vdsat = abs(@m.xp7.msky130_fd_pr__pfet_01v8[vdsat])
  let out_v = v(vout)
  let x_v = v(xdut.x)
  let vcm_v = v(vcm)
  let n1_v = v(xdut.n1)
  let d2_v = v(xdut.xota.d2)
  let tail_v = v(xdut.xota.tail)
  let vbp5_v = v(xdut.vbp5)
  let vbp7_v = v(xdut.vbp7)
  let supply_a = -i(vsupply)
  print out_v x_v vcm_v n1_v d2_v tail_v vbp5_v vbp7_v m1_vsd m1_vdsat m2_vsd m2_vdsat m5_vsd m5_vdsat m7_vsd m7_vdsat supply_a > op_$level
  ac lin 1 1 1
  let gain = mag(v(vout) / (v(vcm) - v(xdut.x)))
  print gain >> op_$level
end
.endc
.end
