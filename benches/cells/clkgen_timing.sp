clkgen: phase gaps, early leads, complement skew, edge times, hold window and supply current, in the macro

.include $ROOT/netlist/wires.sp

* SUPPLY
* The supply ramps so that the latch starts from a transient, not from a forced operating
* point. The clock generator has its own 0.2 ohm branch, which gives its supply current.
vsupply vdd_source 0 dc {vdd} pwl(0 0 100n {vdd})
rsupply vdd_source vdd 0.2
rsupply_clock vdd_source vdd_clock 0.2

* REFERENCES
ibias_source vdd ibias dc 10u pwl(0 0 100n 10u)
rbias_source vdd ibias 10meg
cbias_source ibias 0 0.5p
vvcm vcm_source 0 dc 0.6 pwl(0 0 100n 0.6)
rvcm vcm_source vcm 1k

* INPUT AND CLOCK
* The clock starts after 1 us, once the bias lines have settled, and is high (track) for 50 ns of 100 ns.
vinput vin_source 0 dc 0.9 pwl(0 0 100n 0.9)
rinput vin_source vin 100
vclk clk_source 0 pulse(0 {vdd} 1.01u 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 100

* CODE 8
vcode3 code3_source 0 dc {vdd} pwl(0 0 100n {vdd})
rcode3 code3_source code3 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* MACRO
* As in the top level, except for the clock generator's supply.
xbias ibias vcm vbp5 vbp7 vdd 0 bias
xclkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd_clock 0 clkgen
xsampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler
xota vcm x vout n1 vbp5 vbp7 vdd 0 ota
xrtrim n1 nz code3 code2 code1 code0 vdd 0 rtrim
xccomp nz vout ccomp
xwires vin vcm ibias clk code3 code2 code1 code0 vout phi2e phi2eb
+ vbp5 vbp7 phi1 phi1b phi1e phi1eb phi2 phi2b b x n1 nz 0 censettle_wires

* CONVERTER SWITCH AND CAPACITOR
xadc_n vout phi2e adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_p vout phi2eb adc_top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xadc_cap adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
save v(clk) v(vdd_clock) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(vdd_source)
tran 10p 1.33u 0 50p
let level = v(vdd_clock)[length(v(vdd_clock)) - 1]
let half = level / 2
let low = level / 10
let high = level * 9 / 10

* EDGES AFTER CLK RISES (1.21 US)
meas tran phi2_fall when v(phi2)=$&half fall=1 td=1.205u
meas tran phi2b_rise when v(phi2b)=$&half rise=1 td=1.205u
meas tran phi2e_fall when v(phi2e)=$&half fall=1 td=1.205u
meas tran phi2eb_rise when v(phi2eb)=$&half rise=1 td=1.205u
meas tran phi1_rise when v(phi1)=$&half rise=1 td=1.205u
meas tran phi1b_fall when v(phi1b)=$&half fall=1 td=1.205u
meas tran phi1e_rise when v(phi1e)=$&half rise=1 td=1.205u
meas tran phi1eb_fall when v(phi1eb)=$&half fall=1 td=1.205u

* EDGES AFTER CLK FALLS (1.26 US)
meas tran phi1_fall when v(phi1)=$&half fall=1 td=1.255u
meas tran phi1b_rise when v(phi1b)=$&half rise=1 td=1.255u
meas tran phi1e_fall when v(phi1e)=$&half fall=1 td=1.255u
meas tran phi1eb_rise when v(phi1eb)=$&half rise=1 td=1.255u
meas tran phi2_rise when v(phi2)=$&half rise=1 td=1.255u
meas tran phi2b_fall when v(phi2b)=$&half fall=1 td=1.255u
meas tran phi2e_rise when v(phi2e)=$&half rise=1 td=1.255u
meas tran phi2eb_fall when v(phi2eb)=$&half fall=1 td=1.255u

* 10 TO 90% EDGE TIMES
meas tran phi2_fall_start when v(phi2)=$&high fall=1 td=1.205u
meas tran phi2_fall_end when v(phi2)=$&low fall=1 td=1.205u
meas tran phi2b_rise_start when v(phi2b)=$&low rise=1 td=1.205u
meas tran phi2b_rise_end when v(phi2b)=$&high rise=1 td=1.205u
meas tran phi2e_fall_start when v(phi2e)=$&high fall=1 td=1.205u
meas tran phi2e_fall_end when v(phi2e)=$&low fall=1 td=1.205u
meas tran phi2eb_rise_start when v(phi2eb)=$&low rise=1 td=1.205u
meas tran phi2eb_rise_end when v(phi2eb)=$&high rise=1 td=1.205u
meas tran phi1_rise_start when v(phi1)=$&low rise=1 td=1.205u
meas tran phi1_rise_end when v(phi1)=$&high rise=1 td=1.205u
meas tran phi1b_fall_start when v(phi1b)=$&high fall=1 td=1.205u
meas tran phi1b_fall_end when v(phi1b)=$&low fall=1 td=1.205u
meas tran phi1e_rise_start when v(phi1e)=$&low rise=1 td=1.205u
meas tran phi1e_rise_end when v(phi1e)=$&high rise=1 td=1.205u
meas tran phi1eb_fall_start when v(phi1eb)=$&high fall=1 td=1.205u
meas tran phi1eb_fall_end when v(phi1eb)=$&low fall=1 td=1.205u
meas tran phi1_fall_start when v(phi1)=$&high fall=1 td=1.255u
meas tran phi1_fall_end when v(phi1)=$&low fall=1 td=1.255u
meas tran phi1b_rise_start when v(phi1b)=$&low rise=1 td=1.255u
meas tran phi1b_rise_end when v(phi1b)=$&high rise=1 td=1.255u
meas tran phi1e_fall_start when v(phi1e)=$&high fall=1 td=1.255u
meas tran phi1e_fall_end when v(phi1e)=$&low fall=1 td=1.255u
meas tran phi1eb_rise_start when v(phi1eb)=$&low rise=1 td=1.255u
meas tran phi1eb_rise_end when v(phi1eb)=$&high rise=1 td=1.255u
meas tran phi2_rise_start when v(phi2)=$&low rise=1 td=1.255u
meas tran phi2_rise_end when v(phi2)=$&high rise=1 td=1.255u
meas tran phi2b_fall_start when v(phi2b)=$&high fall=1 td=1.255u
meas tran phi2b_fall_end when v(phi2b)=$&low fall=1 td=1.255u
meas tran phi2e_rise_start when v(phi2e)=$&low rise=1 td=1.255u
meas tran phi2e_rise_end when v(phi2e)=$&high rise=1 td=1.255u
meas tran phi2eb_fall_start when v(phi2eb)=$&high fall=1 td=1.255u
meas tran phi2eb_fall_end when v(phi2eb)=$&low fall=1 td=1.255u

* END OF HOLD (1.31 US)
meas tran hold_end when v(phi2e)=$&half fall=1 td=1.305u
let clock_current = (v(vdd_source) - v(vdd_clock)) / 0.2
meas tran supply_current avg clock_current from=1.2101u to=1.3101u

* FIGURES IN NS, PS AND UA
let gap_track_to_hold = (phi2_rise - phi1_fall) * 1e9
let gap_hold_to_track = (phi1_rise - phi2_fall) * 1e9
let lead_phi1e = (phi1_fall - phi1e_fall) * 1e9
let lead_phi2e = (phi2_fall - phi2e_fall) * 1e9
let rise_phi1e_after_phi1 = (phi1e_rise - phi1_rise) * 1e9
let rise_phi2e_after_phi2 = (phi2e_rise - phi2_rise) * 1e9
let skew_phi1 = max(abs(phi1b_fall - phi1_rise), abs(phi1b_rise - phi1_fall)) * 1e9
let skew_phi1e = max(abs(phi1eb_fall - phi1e_rise), abs(phi1eb_rise - phi1e_fall)) * 1e9
let skew_phi2 = max(abs(phi2b_fall - phi2_rise), abs(phi2b_rise - phi2_fall)) * 1e9
let skew_phi2e = max(abs(phi2eb_fall - phi2e_rise), abs(phi2eb_rise - phi2e_fall)) * 1e9
let hold_window = (hold_end - phi2_rise) * 1e9

let edge_phi1_ps = max(phi1_rise_end - phi1_rise_start, phi1_fall_end - phi1_fall_start) * 1e12
let edge_phi1b_ps = max(phi1b_rise_end - phi1b_rise_start, phi1b_fall_end - phi1b_fall_start) * 1e12
let edge_phi1e_ps = max(phi1e_rise_end - phi1e_rise_start, phi1e_fall_end - phi1e_fall_start) * 1e12
let edge_phi2_ps = max(phi2_rise_end - phi2_rise_start, phi2_fall_end - phi2_fall_start) * 1e12
let edge_phi2b_ps = max(phi2b_rise_end - phi2b_rise_start, phi2b_fall_end - phi2b_fall_start) * 1e12
let edge_phi2e_ps = max(phi2e_rise_end - phi2e_rise_start, phi2e_fall_end - phi2e_fall_start) * 1e12
let edge_phi2eb_ps = max(phi2eb_rise_end - phi2eb_rise_start, phi2eb_fall_end - phi2eb_fall_start) * 1e12
let supply_ua = supply_current * 1e6
print gap_track_to_hold gap_hold_to_track lead_phi1e lead_phi2e rise_phi1e_after_phi1 rise_phi2e_after_phi2
print skew_phi1 skew_phi1e skew_phi2 skew_phi2e hold_window supply_ua
print edge_phi1_ps edge_phi1b_ps edge_phi1e_ps edge_phi2_ps edge_phi2b_ps edge_phi2e_ps edge_phi2eb_ps
.endc

.end
