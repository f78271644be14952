* censettle bench fixture: supply ramp, references, pins and the converter load
* The deck sets .param code and gives vclk and vinput. Each source has a dc
* value for .op, .ac and .noise, and ramps with the supply in a transient.

* SUPPLY
vsupply vdd_source 0 dc {vdd} pwl(0 0 100n {vdd})
rsupply vdd_source vdd 0.2

* REFERENCES
ibias_source vdd ibias dc 10u pwl(0 0 100n 10u)
rbias_source vdd ibias 10meg
cbias_source ibias 0 0.5p
vvcm vcm_source 0 dc 0.6 pwl(0 0 100n 0.6)
rvcm vcm_source vcm 1k

* SIGNAL AND CLOCK
rinput vin_source vin 100
rclk clk_source clk 100

* TRIM CODE
vcode3 code3_source 0 dc {vdd * (floor(code / 8) - 2 * floor(code / 16))} pwl(0 0 100n {vdd * (floor(code / 8) - 2 * floor(code / 16))})
vcode2 code2_source 0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))} pwl(0 0 100n {vdd * (floor(code / 4) - 2 * floor(code / 8))})
vcode1 code1_source 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))} pwl(0 0 100n {vdd * (floor(code / 2) - 2 * floor(code / 4))})
vcode0 code0_source 0 dc {vdd * (code - 2 * floor(code / 2))} pwl(0 0 100n {vdd * (code - 2 * floor(code / 2))})
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

* DEVICE UNDER TEST
xdut vdd 0 vin vcm ibias clk code3 code2 code1 code0 vout phi2e phi2eb censettle

* CONVERTER SAMPLING SWITCH AND CAPACITOR
xadc_n vout phi2e adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_p vout phi2eb adc_top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xadc_cap adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
