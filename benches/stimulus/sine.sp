* sine clock and input
* written by censettle/stimulus.py; do not edit
vclk clk_source 0 pwl(0.0000n 0 300.0000n 0 300.2000n {vdd} 350.0000n {vdd} 350.2000n 0 400.0000n 0 400.2000n {vdd} 450.0000n {vdd} 450.2000n 0 500.0000n 0 500.2000n {vdd} 550.0000n {vdd} 550.2000n 0 600.0000n 0 600.2000n {vdd} 650.0000n {vdd} 650.2000n 0 700.0000n 0 700.2000n {vdd} 750.0000n {vdd} 750.2000n 0 800.0000n 0 800.2000n {vdd} 850.0000n {vdd} 850.2000n 0 900.0000n 0 900.2000n {vdd} 950.0000n {vdd} 950.2000n 0 1000.0000n 0 1000.2000n {vdd} 1050.0000n {vdd} 1050.2000n 0 1100.0000n 0 1100.2000n {vdd} 1150.0000n {vdd} 1150.2000n 0 1200.0000n 0 1200.2000n {vdd} 1250.0000n {vdd} 1250.2000n 0 1300.0000n 0 1300.2000n {vdd} 1350.0000n {vdd} 1350.2000n 0 1400.0000n 0 1400.2000n {vdd} 1450.0000n {vdd} 1450.2000n 0 1500.0000n 0 1500.2000n {vdd} 1550.0000n {vdd} 1550.2000n 0 1600.0000n 0 1600.2000n {vdd} 1650.0000n {vdd} 1650.2000n 0 1700.0000n 0 1700.2000n {vdd} 1750.0000n {vdd} 1750.2000n 0 1800.0000n 0 1800.2000n {vdd} 1850.0000n {vdd} 1850.2000n 0 1900.0000n 0 1900.2000n {vdd} 1950.0000n {vdd} 1950.2000n 0 2000.0000n 0 2000.2000n {vdd} 2050.0000n {vdd} 2050.2000n 0 2100.0000n 0 2100.2000n {vdd} 2150.0000n {vdd} 2150.2000n 0 2200.0000n 0 2200.2000n {vdd} 2250.0000n {vdd} 2250.2000n 0 2300.0000n 0 2300.2000n {vdd} 2350.0000n {vdd} 2350.2000n 0 2400.0000n 0 2400.2000n {vdd} 2450.0000n {vdd} 2450.2000n 0 2500.0000n 0 2500.2000n {vdd} 2550.0000n {vdd} 2550.2000n 0 2600.0000n 0 2600.2000n {vdd} 2650.0000n {vdd} 2650.2000n 0 2700.0000n 0 2700.2000n {vdd} 2750.0000n {vdd} 2750.2000n 0 2800.0000n 0 2800.2000n {vdd} 2850.0000n {vdd} 2850.2000n 0 2900.0000n 0 2900.2000n {vdd} 2950.0000n {vdd} 2950.2000n 0 3000.0000n 0 3000.2000n {vdd} 3050.0000n {vdd} 3050.2000n 0 3100.0000n 0 3100.2000n {vdd} 3150.0000n {vdd} 3150.2000n 0 3200.0000n 0 3200.2000n {vdd} 3250.0000n {vdd} 3250.2000n 0 3300.0000n 0 3300.2000n {vdd} 3350.0000n {vdd} 3350.2000n 0 3400.0000n 0 3400.2000n {vdd} 3450.0000n {vdd} 3450.2000n 0 3500.0000n 0 3500.2000n {vdd} 3550.0000n {vdd} 3550.2000n 0 3600.0000n 0 3600.2000n {vdd} 3650.0000n {vdd} 3650.2000n 0 3700.0000n 0 3700.2000n {vdd} 3750.0000n {vdd} 3750.2000n 0 3800.0000n 0 3800.2000n {vdd} 3850.0000n {vdd} 3850.2000n 0 3900.0000n 0 3900.2000n {vdd} 3950.0000n {vdd} 3950.2000n 0 4000.0000n 0 4000.2000n {vdd} 4050.0000n {vdd} 4050.2000n 0 4100.0000n 0 4100.2000n {vdd} 4150.0000n {vdd} 4150.2000n 0 4200.0000n 0 4200.2000n {vdd} 4250.0000n {vdd} 4250.2000n 0 4300.0000n 0 4300.2000n {vdd} 4350.0000n {vdd} 4350.2000n 0 4400.0000n 0 4400.2000n {vdd} 4450.0000n {vdd} 4450.2000n 0 4500.0000n 0 4500.2000n {vdd} 4550.0000n {vdd} 4550.2000n 0 4600.0000n 0 4600.2000n {vdd} 4650.0000n {vdd} 4650.2000n 0 4700.0000n 0 4700.2000n {vdd} 4750.0000n {vdd} 4750.2000n 0 4800.0000n 0 4800.2000n {vdd} 4850.0000n {vdd} 4850.2000n 0 4900.0000n 0 4900.2000n {vdd} 4950.0000n {vdd} 4950.2000n 0 5000.0000n 0 5000.2000n {vdd} 5050.0000n {vdd} 5050.2000n 0 5100.0000n 0 5100.2000n {vdd} 5150.0000n {vdd} 5150.2000n 0 5200.0000n 0 5200.2000n {vdd} 5250.0000n {vdd} 5250.2000n 0 5300.0000n 0 5300.2000n {vdd} 5350.0000n {vdd} 5350.2000n 0 5400.0000n 0 5400.2000n {vdd} 5450.0000n {vdd} 5450.2000n 0 5500.0000n 0 5500.2000n {vdd} 5550.0000n {vdd} 5550.2000n 0 5600.0000n 0 5600.2000n {vdd} 5650.0000n {vdd} 5650.2000n 0 5700.0000n 0 5700.2000n {vdd} 5750.0000n {vdd} 5750.2000n 0 5800.0000n 0 5800.2000n {vdd} 5850.0000n {vdd} 5850.2000n 0 5900.0000n 0 5900.2000n {vdd} 5950.0000n {vdd} 5950.2000n 0 6000.0000n 0 6000.2000n {vdd} 6050.0000n {vdd} 6050.2000n 0 6100.0000n 0 6100.2000n {vdd} 6150.0000n {vdd} 6150.2000n 0 6200.0000n 0 6200.2000n {vdd} 6250.0000n {vdd} 6250.2000n 0 6300.0000n 0 6300.2000n {vdd} 6350.0000n {vdd} 6350.2000n 0 6400.0000n 0 6400.2000n {vdd} 6450.0000n {vdd} 6450.2000n 0 6500.0000n 0 6500.2000n {vdd} 6550.0000n {vdd} 6550.2000n 0 6600.0000n 0 6600.2000n {vdd} 6650.0000n {vdd} 6650.2000n 0 6700.0000n 0 6700.2000n {vdd} 6750.0000n {vdd} 6750.2000n 0 6800.0000n 0 6800.2000n {vdd} 6850.0000n {vdd} 6850.2000n 0 6900.0000n 0 6900.2000n {vdd})
vinput vin_source 0 dc 0.9 sin(0.9 0.4 4843750)
.param tstop=6905.0n
