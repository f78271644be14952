sampler: S1, S3 and S4 on-resistance against signal level, and the charge S4 leaves on x at tt

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/sampler.sp
.include ../../cells/clkgen.sp
.temp 27
.param supply=1.8

* SUPPLY
vsupply vdd_source 0 dc {supply} pwl(0 0 5n {supply})
rsupply vdd_source vdd 0.2

* SIGNAL LEVEL AND PROBES
* Each probe source puts 1 mV across one closed switch, and its current gives the resistance.
vlevel level 0 0.9
vcm cm 0 0.6
vhigh high 0 {supply}

* S1 AND S4 CLOSED (TRACK)
vprobe_s1 b_track level 1m
vprobe_s4 x_track cm 1m
xtrack level b_track x_track cm high 0 high 0 0 high vdd 0 sampler

* S3 CLOSED (HOLD)
vprobe_s3 out_hold level 1m
vfixed fixed 0 0.9
xhold fixed level x_hold out_hold 0 high 0 high high 0 vdd 0 sampler

* S4 CHARGE, DRIVEN BY THE CLOCK GENERATOR
* vout is held at vcm, as the amplifier holds it in track, so the figure is the charge that
* S4 leaves on x when it opens.
vclk clk_source 0 pulse(0 {supply} 10n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 100
xgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clkgen
vinput input_source 0 0.9
rinput input_source vin 100
xopen vin b x cm phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler

.control
set num_threads=1

* ON-RESISTANCE SWEEP
dc vlevel 0.5 1.3 0.01
let r_s1 = 1m / abs(i(vprobe_s1))
let r_s3 = 1m / abs(i(vprobe_s3))
let r_s4 = 1m / abs(i(vprobe_s4))
let s1_min = vecmin(r_s1)
let s1_max = vecmax(r_s1)
let s1_change = s1_max - s1_min
let s3_min = vecmin(r_s3)
let s3_max = vecmax(r_s3)
let s4_at_vcm = r_s4[0]
print s1_min s1_max s1_change s3_min s3_max s4_at_vcm

* S4 CHARGE AT TWO SIGNAL LEVELS
foreach level 0.5 1.3
  alter vinput dc=$level
  tran 5p 64n 0 20p
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran opening when v(phi1e)=$&half fall=1 td=55n
  let before = opening - 2n
  let after = opening + 0.6n
  let across = v(x) - v(b)
  meas tran across_before find across at=$&before
  meas tran across_after find across at=$&after
  let charge_fc = (across_after - across_before) * 2e-12 * 1e15
  echo "vin $level V: S4 leaves $&charge_fc fC on x"
end
.endc

.end
