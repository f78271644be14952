clkgen: phase gaps, early leads, complement skew, hold window and supply current

* SUPPLY
* The supply ramps so that the latch starts from a transient, not from a forced operating point.
vsupply vdd_source 0 dc {vdd} pwl(0 0 5n {vdd})
rsupply vdd_source vdd 0.2

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 100

xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clkgen

* SAMPLER LOAD
* The amplifier is replaced by a level on vout through 100 ohm. It only biases the
* switch channels, whose gates are the load under test.
vinput vin_source 0 0.9
rinput vin_source vin 100
vamp amp_level 0 0.6
ramp amp_level vout 100
xsampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler

* CONVERTER SWITCH AND WIRE
xadc_n vout phi2e adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_p vout phi2eb adc_top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xadc_cap adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
cwire_phi2e phi2e 0 50f
cwire_phi2eb phi2eb 0 50f

.control
save v(clk) v(vdd) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb) i(vsupply)
tran 5p 330n 0 20p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* EDGES AFTER CLK RISES (210 NS)
meas tran phi2_fall when v(phi2)=$&half fall=1 td=205n
meas tran phi2b_rise when v(phi2b)=$&half rise=1 td=205n
meas tran phi2e_fall when v(phi2e)=$&half fall=1 td=205n
meas tran phi2eb_rise when v(phi2eb)=$&half rise=1 td=205n
meas tran phi1_rise when v(phi1)=$&half rise=1 td=205n
meas tran phi1b_fall when v(phi1b)=$&half fall=1 td=205n
meas tran phi1e_rise when v(phi1e)=$&half rise=1 td=205n
meas tran phi1eb_fall when v(phi1eb)=$&half fall=1 td=205n

* EDGES AFTER CLK FALLS (260 NS)
meas tran phi1_fall when v(phi1)=$&half fall=1 td=255n
meas tran phi1b_rise when v(phi1b)=$&half rise=1 td=255n
meas tran phi1e_fall when v(phi1e)=$&half fall=1 td=255n
meas tran phi1eb_rise when v(phi1eb)=$&half rise=1 td=255n
meas tran phi2_rise when v(phi2)=$&half rise=1 td=255n
meas tran phi2b_fall when v(phi2b)=$&half fall=1 td=255n
meas tran phi2e_rise when v(phi2e)=$&half rise=1 td=255n
meas tran phi2eb_fall when v(phi2eb)=$&half fall=1 td=255n

* END OF HOLD (310 NS)
meas tran hold_end when v(phi2e)=$&half fall=1 td=305n
meas tran supply_current avg i(vsupply) from=210.1n to=310.1n

* FIGURES IN NS AND UA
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
let supply_ua = -supply_current * 1e6
print gap_track_to_hold gap_hold_to_track lead_phi1e lead_phi2e rise_phi1e_after_phi1 rise_phi2e_after_phi2
print skew_phi1 skew_phi1e skew_phi2 skew_phi2e hold_window supply_ua
.endc

.end
