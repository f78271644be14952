censettle model: S1 on-resistance and the sampler's capacitance in track over 0.5 to 1.3 V
* The sampler with its own clock generator at the track level, S1 reached from the
* level through 100 ohm, as in the macro.

* SUPPLY
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.2

* PHASES
vclk clk_source 0 dc {vdd}
rclk clk_source clk 100
xclkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clkgen

* LEVEL AND VCM
* Test-only probe, a measuring device that is not part of the macro. It drives about
* 1 mV across the closed S1 and the source resistance.
vlevel level 0 dc 0.9 ac 1
vprobe b level 1m
rinput level vin 100
vvcm cm 0 dc 0.6
rvcm cm vout 100
xsampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler

* CAPACITANCE COPY
* A second sampler on the same phases with vin and b both held at the level by
* test-only probes, so S1 carries no signal current and each pin's current is its
* own capacitance. Through 100 ohm, vin would pass part of its current on to b.
vsense_input level vin_copy 0
vsense_plate level b_copy 0
rvcm_copy cm vout_copy 100
xcopy vin_copy b_copy x_copy vout_copy phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler

.control
dc vlevel 0.5 1.3 0.01
let resistance = abs((v(b) - v(vin)) / i(vprobe))
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(level) resistance

* CAPACITANCE AGAINST LEVEL
* At 1 MHz and 1 V on the copy; the file is written with one header.
foreach dc_level 0.50 0.51 0.52 0.53 0.54 0.55 0.56 0.57 0.58 0.59 0.60 0.61 0.62 0.63 0.64 0.65 0.66 0.67 0.68 0.69 0.70 0.71 0.72 0.73 0.74 0.75 0.76 0.77 0.78 0.79 0.80 0.81 0.82 0.83 0.84 0.85 0.86 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.10 1.11 1.12 1.13 1.14 1.15 1.16 1.17 1.18 1.19 1.20 1.21 1.22 1.23 1.24 1.25 1.26 1.27 1.28 1.29 1.30
  alter vlevel dc = $dc_level
  ac lin 1 1meg 1meg
  let swept = $dc_level
  let input = imag(i(vsense_input)) / (2 * pi * 1e6)
  let plate = imag(i(vsense_plate)) / (2 * pi * 1e6)
  wrdata capacitance.txt swept input plate
  set appendwrite
  unset wr_vecnames
end
.endc
.end
