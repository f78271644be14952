ota loop gain in hold and track at code 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/ota.sp
.include ../../cells/rtrim.sp
.include ../../cells/ccomp.sp

vdd vdd 0 1.8
vss vss 0 0

* CODE 8
vc3 code3 0 1.8
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* HOLD BIAS AND VCM
ibh vdd nrefh 10u
xbh1 nrefh nrefh vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbh2 vbph nrefh vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbh3 vbph vbph vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vcmh vcmsh 0 0.6
rcmh vcmsh vcmh 1k
xcmh vcmh vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* HOLD LOOP
xh vcmh xh outh n1h vbph vdd vss ota
xrzh n1h czh code3 code2 code1 code0 vdd vss rtrim
xcch czh outh ccomp
vih fbh outh dc 0 ac 1
iih 0 fbh dc 0 ac 0
xs3hn fbh vdd bh vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3hp fbh vss bh vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcsh xh bh sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xs1hn bh vss inh vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1hp bh vdd inh vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
vinh insh 0 0.9
rinh insh inh 100
xadn fbh vdd adc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xadp fbh vss adc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcadc adc vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* The held level is set by a 1 Tohm path from out to X through a level shift, which stands in for the charge on Cs.
* S4 is left out in hold, since its off leakage is far below 1 Tohm and would set X instead.
vsh fbh xsh dc 0.3
rdc xsh xh 1e12

* TRACK BIAS AND VCM
ibt vdd nreft 10u
xbt1 nreft nreft vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt2 vbpt nreft vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbt3 vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vcmt vcmst 0 0.6
rcmt vcmst vcmt 1k
xcmt vcmt vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* TRACK LOOP
xt vcmt xt outt n1t vbpt vdd vss ota
xrzt n1t czt code3 code2 code1 code0 vdd vss rtrim
xcct czt outt ccomp
vit fbt outt dc 0 ac 1
iit 0 fbt dc 0 ac 0
xs4tn xt vdd fbt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4tp xt vss fbt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcst xt bt sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xs3tn fbt vss bt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3tp fbt vdd bt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1tn bt vdd int vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1tp bt vss int vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
vint inst 0 0.9
rint inst int 100

.control
set num_threads=1
let shifts = vector(3)
let shifts[0] = -0.1
let shifts[1] = 0.3
let shifts[2] = 0.7
let index = 0
while index < 3
  let shift = shifts[index]
  alter vsh dc = shift
  alter vih ac = 1
  alter vit ac = 1
  alter iih ac = 0
  alter iit ac = 0
  op

  * OPERATING POINT
  let gm1 = @m.xh.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gm6 = @m.xh.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]
  let cn1 = @m.xh.xm6.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xh.xm1.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xh.xm1.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xh.xm4.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xh.xm4.msky130_fd_pr__nfet_01v8_lvt[capbd]
  let cout = @m.xh.xm6.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xh.xm6.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xh.xm7.msky130_fd_pr__pfet_01v8[cdd] + @m.xh.xm7.msky130_fd_pr__pfet_01v8[capbd]
  let supply = @m.xh.xm5.msky130_fd_pr__pfet_01v8[id] + @m.xh.xm7.msky130_fd_pr__pfet_01v8[id]
  let vout = v(outh)
  let vn1 = v(n1h)
  echo out_V $&vout n1_V $&vn1 gm1_S $&gm1 gm6_S $&gm6 c_n1_F $&cn1 c_out_F $&cout supply_A $&supply

  * VOLTAGE INJECTION
  ac dec 40 10 10G
  set voltage = $curplot
  let tvh = -v(outh)/v(fbh)
  let tvt = -v(outt)/v(fbt)
  let adb = db(-v(outh)/v(xh))
  meas ac a0_dB find adb at=10

  * CURRENT INJECTION
  alter vih ac = 0
  alter vit ac = 0
  alter iih ac = 1
  alter iit ac = 1
  ac dec 40 10 10G
  let tih = i(vih)/(1 - i(vih))
  let tit = i(vit)/(1 - i(vit))

  * LOOP GAIN
  let th = (tih*{$voltage}.tvh - 1)/(tih + {$voltage}.tvh + 2)
  let tt = (tit*{$voltage}.tvt - 1)/(tit + {$voltage}.tvt + 2)
  let thdb = db(th)
  let thph = 180 + 180/pi*cph(th)
  let ttdb = db(tt)
  let ttph = 180 + 180/pi*cph(tt)
  meas ac hold_t0_dB find thdb at=10
  meas ac hold_ugf_Hz when thdb=0
  meas ac hold_pm_deg find thph at=hold_ugf_Hz
  meas ac track_ugf_Hz when ttdb=0
  meas ac track_pm_deg find ttph at=track_ugf_Hz
  let index = index + 1
end
.endc
.end
