ota operating point, open-loop gain and loop gain in hold from 0.5 to 1.3 V and in track, code 8, the macro's own cells around it
.include $ROOT/netlist/wires.sp
.param track=0 tian_v=1 tian_i=0 held=0.3

* SUPPLY
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.2

* REFERENCES
ibias_source vdd ibias dc 10u
rbias_source vdd ibias 10meg
cbias_source ibias 0 0.5p
vvcm vcm_source 0 dc 0.6
rvcm vcm_source vcm 1k

* INPUT AND CLOCK LEVELS
* clk high selects track
vinput vin_source 0 dc 0.9
rinput vin_source vin 100
vclk clk_source 0 dc {vdd * track}
rclk clk_source clk 100

* CODE 8
vcode3 code3_source 0 dc {vdd}
vcode2 code2_source 0 dc 0
vcode1 code1_source 0 dc 0
vcode0 code0_source 0 dc 0
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

* MACRO
* As in the top level, except that the amplifier and Cc drive amp, not vout.
xbias ibias vcm vbp5 vbp7 vdd 0 bias
xclkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clkgen
xsampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler
xota vcm x amp n1 vbp5 vbp7 vdd 0 ota
xrtrim n1 nz code3 code2 code1 code0 vdd 0 rtrim
xccomp nz amp ccomp
xwires vin vcm ibias clk code3 code2 code1 code0 vout phi2e phi2eb
+ vbp5 vbp7 phi1 phi1b phi1e phi1eb phi2 phi2b b x n1 nz 0 censettle_wires

* LOOP BREAK
* Test-only Tian probe, a measuring device that is not part of the macro.
vbreak amp vout dc 0 ac {tian_v}
ibreak 0 amp dc 0 ac {tian_i}

* HELD LEVEL
* X has no DC path in hold. 10 Mohm from vout through a level, standing in for the charge
* on Cs, holds vout at vcm plus that level (0.3 V for 0.9 V out). Its pole with Cs lies
* near 4 kHz, far below the loop's crossover. The off S4 leaks about 0.2 nA at 125 C on the fast corner, which
* lifted vout to 1.07 V through 1 Gohm. In track the path is shunted by S4.
vheld_charge vout held dc {held}
rheld held x 10meg

* CONVERTER SWITCH AND CAPACITOR
xadc_n vout phi2e adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_p vout phi2eb adc_top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xadc_cap adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1

* HOLD AT 0.5, 0.9, 1.0 AND 1.3 V, TRACK
* S3's resistance peaks near 1.0 V, so the hold loop is also taken there.
set phases = ( hold_0v5 hold hold_1v0 hold_1v3 track )
set clock_levels = ( 0 0 0 0 1 )
set held_levels = ( -0.1 0.3 0.4 0.7 0.3 )
foreach index 1 2 3 4 5
  set phase = $phases[$index]
  alterparam track=$clock_levels[$index]
  alterparam held=$held_levels[$index]

  * VOLTAGE INJECTION
  alterparam tian_v=1
  alterparam tian_i=0
  reset
  op
  let level = v(vout)
  let phi1_level = v(phi1)
  let phi2_level = v(phi2)
  echo {$phase}_vout_v = $&level
  echo {$phase}_phi1_v = $&phi1_level
  echo {$phase}_phi2_v = $&phi2_level

  * OPERATING POINT
  let n1_level = v(n1)
  let gm1_ms = @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
  let gm6_ms = @m.xota.xm6.msky130_fd_pr__nfet_01v8[gm] * 1e3
  let c_n1_ff = (@m.xota.xm6.msky130_fd_pr__nfet_01v8[cgg] + @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[capbd]) * 1e15
  let c_out_ff = (@m.xota.xm6.msky130_fd_pr__nfet_01v8[cdd] + @m.xota.xm6.msky130_fd_pr__nfet_01v8[capbd] + @m.xota.xm7.msky130_fd_pr__pfet_01v8[cdd] + @m.xota.xm7.msky130_fd_pr__pfet_01v8[capbd]) * 1e15
  let supply_ua = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[id] + @m.xota.xm7.msky130_fd_pr__pfet_01v8[id]) * 1e6
  echo {$phase}_n1_v = $&n1_level
  echo {$phase}_gm1_ms = $&gm1_ms
  echo {$phase}_gm6_ms = $&gm6_ms
  echo {$phase}_c_n1_ff = $&c_n1_ff
  echo {$phase}_c_out_ff = $&c_out_ff
  echo {$phase}_supply_ua = $&supply_ua
  ac dec 40 1 10g
  let v_run = v(amp)
  let i_run = i(vbreak)

  * OPEN-LOOP GAIN AT 1 HZ
  * read at the amplifier's pins, whatever closes the loop
  let open_gain = abs(v(amp)[0] / (v(vcm)[0] - v(x)[0]))
  echo {$phase}_dc_gain = $&open_gain
  set voltage_plot = $curplot

  * CURRENT INJECTION
  alterparam tian_v=0
  alterparam tian_i=1
  reset
  ac dec 40 1 10g

  * TIAN'S LOOP GAIN
  * T is positive at low frequency for a negative feedback loop.
  let cross = 2 * ({$voltage_plot}.i_run * v(amp) - {$voltage_plot}.v_run * i(vbreak))
  let loop = -1 / (1 - 1 / (cross + {$voltage_plot}.v_run + i(vbreak)))
  let loop_db = db(loop)
  let loop_phase = 180 + cph(loop) * 180 / pi
  meas ac {$phase}_ugf_hz when loop_db=0 fall=1
  meas ac {$phase}_pm_deg find loop_phase at={$phase}_ugf_hz

  * A loop that starts negative is positive feedback or a swapped probe, so its gain
  * is printed negative and fails any lower bound.
  let gain_db = loop_db[0] * real(loop[0]) / abs(real(loop[0]))
  echo {$phase}_gain_db = $&gain_db
end
.endc
.end
