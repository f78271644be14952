sampler switch on-resistance against signal level, and the charge that S4 leaves on x in the macro

* SUPPLY
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.2

* PHASES FROM THE CLOCK GENERATOR
* One generator sits at each clock level (high selects track) and drives its own sampler.
vclk_track clk_track_source 0 dc {vdd}
rclk_track clk_track_source clk_track 100
xgen_track clk_track phi1_t phi1b_t phi1e_t phi1eb_t phi2_t phi2b_t phi2e_t phi2eb_t vdd 0 clkgen
vclk_hold clk_hold_source 0 dc 0
rclk_hold clk_hold_source clk_hold 100
xgen_hold clk_hold phi1_h phi1b_h phi1e_h phi1eb_h phi2_h phi2b_h phi2e_h phi2eb_h vdd 0 clkgen

* SIGNAL LEVEL AND VCM
* Every switch terminal is reached through 100 ohm, and each resistance is taken from
* the voltage across the switch itself, so the source resistance does not enter it.
vlevel level 0 dc 0.9
vvcm cm 0 dc 0.6

* SWITCH PROBES
* Test-only sources, measuring devices that are not part of the macro. Each drives about
* 1 mV across one closed switch and its source resistance. b_track is held at the level.
vhold_plate b_track level 0
vprobe_s4 x_track cm 1m
vprobe_s3 out_hold level 1m

* TRACK: S4 FROM VOUT TO X
rinput_track level vin_track 100
rout_track cm vout_track 100
xtrack vin_track b_track x_track vout_track phi1_t phi1b_t phi1e_t phi1eb_t phi2_t phi2b_t vdd 0 sampler

* S1 FROM VIN TO B
* S1's gate is bootstrapped and has no DC state in track, so these two copies start in
* hold and are turned to track by a clock edge at 1 ns, and are read at 20 ns. Test-only
* probes put b 1 mV above the level in one copy and 1 mV below in the other, and the
* difference of their currents gives the resistance.
vclk_switch clk_switch_source 0 dc 0 pulse(0 {vdd} 1n 0.2n 0.2n 100n 200n)
rclk_switch clk_switch_source clk_switch 100
xgen_switch clk_switch phi1_s phi1b_s phi1e_s phi1eb_s phi2_s phi2b_s phi2e_s phi2eb_s vdd 0 clkgen
vprobe_up b_up level 1m
rout_up cm vout_up 100
xup level b_up x_up vout_up phi1_s phi1b_s phi1e_s phi1eb_s phi2_s phi2b_s vdd 0 sampler
vprobe_down b_down level -1m
rout_down cm vout_down 100
xdown level b_down x_down vout_down phi1_s phi1b_s phi1e_s phi1eb_s phi2_s phi2b_s vdd 0 sampler

* HOLD: S3 FROM B TO VOUT
* S1 is open, so B is reached from the level through 100 ohm. X has no DC path in hold
* and is tied to vcm through 1 Gohm.
vfixed fixed_source 0 dc 0.9
rfixed fixed_source vin_hold 100
rplate_hold level b_hold 100
rx_hold x_hold cm 1g
xhold vin_hold b_hold x_hold out_hold phi1_h phi1b_h phi1e_h phi1eb_h phi2_h phi2b_h vdd 0 sampler

* S4 CHARGE IN THE MACRO
* The macro's own cells at code 8, in track until the clock falls at 10 ns, so that the
* amplifier holds vout at vcm as it does in use, and again from 60 to 110 ns, after a
* hold has charged the bootstrap of S1. The charge is read across Cs when S4 opens at
* the second fall. Starting in track also gives x its DC path in the sweep.
.include $ROOT/netlist/wires.sp
ibias_source vdd ibias dc 10u
rbias_source vdd ibias 10meg
cbias_source ibias 0 0.5p
rvcm_macro cm vcm 1k
vinput input_source 0 dc 0.9
rinput input_source vin 100
vclk clk_source 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 60n 0 60.2n {vdd} 110n {vdd} 110.2n 0)
rclk clk_source clk 100
vcode3 code3_source 0 dc {vdd}
rcode3 code3_source code3 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
xbias ibias vcm vbp5 vbp7 vdd 0 bias
xclkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clkgen
xsampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler
xota vcm x vout n1 vbp5 vbp7 vdd 0 ota
xrtrim n1 nz code3 code2 code1 code0 vdd 0 rtrim
xccomp nz vout ccomp
xwires vin vcm ibias clk code3 code2 code1 code0 vout phi2e phi2eb
+ vbp5 vbp7 phi1 phi1b phi1e phi1eb phi2 phi2b b x n1 nz 0 censettle_wires
xadc_n vout phi2e adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_p vout phi2eb adc_top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xadc_cap adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1

* PHASE LEVELS
op
let track_phi1_v = v(phi1_t)
let track_phi1b_v = v(phi1b_t)
let hold_phi2_v = v(phi2_h)
let hold_phi1_v = v(phi1_h)
echo track_phi1_v = $&track_phi1_v
echo track_phi1b_v = $&track_phi1b_v
echo hold_phi2_v = $&hold_phi2_v
echo hold_phi1_v = $&hold_phi1_v

* S1 OVER THE LEVELS
* Each transient makes its own plot, so the figures are carried in shell variables.
set s1_min_ohm = 1e9
set s1_max_ohm = 0
set s1_peak_v = 0
set s1_mid_ohm = 0
foreach dc_level 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.12 1.14 1.16 1.18 1.20 1.22 1.24 1.26 1.28 1.30
  alter vlevel dc = $dc_level
  tran 10p 20n 0 100p
  meas tran current_up find i(vprobe_up) at=20n
  meas tran current_down find i(vprobe_down) at=20n
  let resistance = 2m / (current_down - current_up)
  if resistance < $s1_min_ohm
    set s1_min_ohm = "$&resistance"
  end
  if resistance > $s1_max_ohm
    set s1_max_ohm = "$&resistance"
    set s1_peak_v = $dc_level
  end
  if abs($dc_level - 0.9) < 1e-3
    set s1_mid_ohm = "$&resistance"
  end
end
alter vlevel dc = 0.9

* S3 AND S4 OVER THE LEVELS
dc vlevel 0.5 1.3 0.02
let r_s3 = abs((v(out_hold) - v(b_hold)) / i(vprobe_s3))
let r_s4 = abs((v(x_track) - v(vout_track)) / i(vprobe_s4))

* FIGURES IN OHM, OVER 0.5 TO 1.3 V IN 20 MV STEPS
let s1_change_ohm = $s1_max_ohm - $s1_min_ohm
let s3_min_ohm = vecmin(r_s3)
let s3_max_ohm = vecmax(r_s3)
let s4_ohm = r_s4[0]
let s3_mid_ohm = r_s3[20]

* LEVEL OF THE HIGHEST S3 RESISTANCE
let level_sweep = v(level)
let index = 0
let s3_peak_v = level_sweep[0]
while index < length(level_sweep)
  if r_s3[index] ge s3_max_ohm
    let s3_peak_v = level_sweep[index]
  end
  let index = index + 1
end
echo s1_min_ohm = $s1_min_ohm
echo s1_max_ohm = $s1_max_ohm
echo s1_change_ohm = $&s1_change_ohm
echo s1_mid_ohm = $s1_mid_ohm
echo s3_min_ohm = $&s3_min_ohm
echo s3_max_ohm = $&s3_max_ohm
echo s3_mid_ohm = $&s3_mid_ohm
echo s1_peak_v = $s1_peak_v
echo s3_peak_v = $&s3_peak_v
echo s4_ohm = $&s4_ohm

* S4 CHARGE AT BOTH ENDS OF THE SIGNAL RANGE
* Cs is taken as its 4.0 pF at tt.
set ends = ( low high )
set inputs = ( 0.5 1.3 )
foreach index 1 2
  alter vinput dc = $inputs[$index]
  tran 5p 116n 0 20p
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let phi1_high = v(vdd)[length(v(vdd)) - 1] * 0.9
  meas tran opening when v(phi1e)=$&half fall=1 td=100n
  meas tran s1_opening when v(phi1)=$&phi1_high fall=1 td=100n
  let before = opening - 2n
  let after = opening + 0.6n
  * The read ends before phi1 starts to fall, since S1 would add its own charge. At the
  * fast corner and -40 C phi1e leads phi1 by only 0.66 ns.
  if s1_opening < after
    let after = s1_opening
  end
  let s4_read_ps = (after - opening) * 1e12
  echo s4_read_{$ends[$index]}_ps = $&s4_read_ps
  let across = v(x) - v(b)
  meas tran across_before find across at=$&before
  meas tran across_after find across at=$&after
  * Cs is five plates of 1.1 pF in the sampler cell
  let charge_fc = (across_after - across_before) * 5.5e-12 * 1e15
  echo s4_charge_{$ends[$index]}_fc = $&charge_fc
end
.endc

.end
