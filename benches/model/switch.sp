censettle model: S1 on-resistance and the sampler's capacitance in track over 0.5 to 1.3 V
* S1's n gate is bootstrapped and has no DC state in track. Each level therefore starts
* from the hold operating point, where every node of the bootstrap has a DC path, and
* the clock turns the samplers to track at 1 ns; the figures are read from 20 ns on.
* Each figure is the difference of two copies on the same phases, so that what the
* copies share (the tails of the turn-on and of the clock edges) cancels.

* SUPPLY
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.2

* PHASES
vclk clk_source 0 dc 0 pulse(0 {vdd} 1n 0.2n 0.2n 100n 200n)
rclk clk_source clk 100
xclkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clkgen

* LEVEL AND VCM
vlevel level 0 dc 0.9
vvcm cm 0 dc 0.6

* RESISTANCE
* Test-only probes, measuring devices that are not part of the macro: vin at the level,
* b 1 mV above it in one copy and 1 mV below in the other.
vprobe_up b_up level 1m
rvcm_up cm vout_up 100
xup level b_up x_up vout_up phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler
vprobe_down b_down level -1m
rvcm_down cm vout_down 100
xdown level b_down x_down vout_down phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler

* CAPACITANCE
* Test-only sources: vin and b of one copy step by 10 mV at 20 ns, those of the other
* stay at the level, and each pin's charge difference over 8 ns is its capacitance.
vstep stepped level dc 0 pwl(0 0 20n 0 21n 10m)
vsense_input stepped vin_step 0
vsense_plate stepped b_step 0
rvcm_step cm vout_step 100
xstep vin_step b_step x_step vout_step phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler
vsense_input_still level vin_still 0
vsense_plate_still level b_still 0
rvcm_still cm vout_still 100
xstill vin_still b_still x_still vout_still phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler

* Against 5 ps steps at reltol 1e-6, these settings moved the resistance by 0.03% and
* the capacitances by 0.05% at ss, 1.7 V and -40 C.
.options reltol=1e-5 vntol=1e-8 method=gear
.control
echo v(level) resistance > switch.txt
echo v(level) drive > gate.txt
echo swept input plate > capacitance.txt
foreach dc_level 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.12 1.14 1.16 1.18 1.20 1.22 1.24 1.26 1.28 1.30
  alter vlevel dc = $dc_level
  tran 10p 28n 0 100p
  meas tran current_up find i(vprobe_up) at=20n
  meas tran current_down find i(vprobe_down) at=20n
  meas tran gate_v find v(xup.gate) at=20n
  let input_current = i(vsense_input) - i(vsense_input_still)
  let plate_current = i(vsense_plate) - i(vsense_plate_still)
  meas tran input_charge integ input_current from=20n to=28n
  meas tran plate_charge integ plate_current from=20n to=28n
  let swept = $dc_level
  let resistance = 2m / (current_down - current_up)
  let drive = gate_v - swept
  let input = input_charge / 10m
  let plate = plate_charge / 10m
  echo $&swept $&resistance >> switch.txt
  echo $&swept $&drive >> gate.txt
  echo $&swept $&input $&plate >> capacitance.txt
end
.endc
.end
