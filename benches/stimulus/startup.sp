* startup clock and input
* written by censettle/stimulus.py; do not edit
vclk clk_source 0 pwl(0.0000n 0 300.0000n 0 300.2000n {vdd} 350.0000n {vdd} 350.2000n 0 400.0000n 0 400.2000n {vdd} 450.0000n {vdd} 450.2000n 0 500.0000n 0 500.2000n {vdd} 550.0000n {vdd} 550.2000n 0 600.0000n 0 600.2000n {vdd} 650.0000n {vdd} 650.2000n 0 700.0000n 0 700.2000n {vdd} 750.0000n {vdd} 750.2000n 0 800.0000n 0 800.2000n {vdd} 850.0000n {vdd} 850.2000n 0 900.0000n 0 900.2000n {vdd} 950.0000n {vdd} 950.2000n 0 1000.0000n 0 1000.2000n {vdd} 1050.0000n {vdd} 1050.2000n 0 1100.0000n 0 1100.2000n {vdd} 1150.0000n {vdd} 1150.2000n 0 1200.0000n 0 1200.2000n {vdd} 1250.0000n {vdd} 1250.2000n 0 1300.0000n 0 1300.2000n {vdd} 1350.0000n {vdd} 1350.2000n 0 1400.0000n 0 1400.2000n {vdd} 1450.0000n {vdd} 1450.2000n 0 1500.0000n 0 1500.2000n {vdd})
vinput vin_source 0 pwl(0.0000n 0.9)
.param tstop=1505.0n
