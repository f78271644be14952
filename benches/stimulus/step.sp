* step clock and input
* written by censettle/stimulus.py; do not edit
vclk clk_source 0 pwl(0.0000n 0 300.0000n 0 300.2000n {vdd} 350.0000n {vdd} 350.2000n 0 400.0000n 0 400.2000n {vdd} 450.0000n {vdd} 450.2000n 0 500.0000n 0 500.2000n {vdd} 550.0000n {vdd} 550.2000n 0 600.0000n 0 600.2000n {vdd} 650.0000n {vdd} 650.2000n 0 700.0000n 0 700.2000n {vdd} 750.0000n {vdd} 750.2000n 0 800.0000n 0 800.2000n {vdd} 850.0000n {vdd} 850.2000n 0 900.0000n 0 900.2000n {vdd} 950.0000n {vdd} 950.2000n 0 1200.0000n 0 1200.2000n {vdd} 1250.0000n {vdd} 1250.2000n 0 1300.0000n 0 1300.2000n {vdd} 1350.0000n {vdd} 1350.2000n 0 1600.0000n 0 1600.2000n {vdd} 1650.0000n {vdd} 1650.2000n 0 1700.0000n 0 1700.2000n {vdd} 1750.0000n {vdd} 1750.2000n 0 1800.0000n 0 1800.2000n {vdd} 1850.0000n {vdd} 1850.2000n 0 1900.0000n 0 1900.2000n {vdd} 1950.0000n {vdd} 1950.2000n 0 2000.0000n 0 2000.2000n {vdd} 2050.0000n {vdd} 2050.2000n 0 2100.0000n 0 2100.2000n {vdd})
vinput vin_source 0 pwl(0.0000n 0.9 370.0000n 0.9 371.0000n 0.5 470.0000n 0.5 471.0000n 1.3 670.0000n 1.3 671.0000n 0.5 870.0000n 0.5 871.0000n 1.3 1270.0000n 1.3 1271.0000n 0.5 1370.0000n 0.5 1371.0000n 0.55 1670.0000n 0.55 1671.0000n 0.5 1770.0000n 0.5 1771.0000n 1.25 1870.0000n 1.25 1871.0000n 1.3 1970.0000n 1.3 1971.0000n 0.5)
.param tstop=2105.0n
