* trim clock and input
* written by censettle/stimulus.py; do not edit
vclk clk_source 0 pwl(0.0000n 0 300.0000n 0 300.2000n {vdd} 350.0000n {vdd} 350.2000n 0 400.0000n 0 400.2000n {vdd} 450.0000n {vdd} 450.2000n 0 500.0000n 0 500.2000n {vdd} 550.0000n {vdd} 550.2000n 0 800.0000n 0 800.2000n {vdd})
vinput vin_source 0 pwl(0.0000n 0.5 470.0000n 0.5 471.0000n 1.3)
.param tstop=805.0n
