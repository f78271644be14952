censettle model: S1 on-resistance in track over 0.5 to 1.3 V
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
vlevel level 0 dc 0.9
vprobe b level 1m
rinput level vin 100
vvcm cm 0 dc 0.6
rvcm cm vout 100
xsampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampler

.control
dc vlevel 0.5 1.3 0.01
let resistance = abs((v(b) - v(vin)) / i(vprobe))
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(level) resistance
.endc
.end
