.subckt rtrim a b code3 code2 code1 code0 vdd vss

* CODE INVERTERS
xi0n on0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p on0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n on1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p on1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n on2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p on2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n on3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p on3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIXED BRANCH
* Strings of 1, 2 and 4 units in parallel (7/4 of a unit's conductance) share one always-on
* switch scaled to that conductance. With the branches below the resistance is 8 units over
* 29 minus code, so every step is 3.5 to 7.1% and code 8 sits at 8/21 of a unit.
xrf1_0 a mf vss sky130_fd_pr__res_high_po w=1.41 l=4.48 $ unit
xrf2_0 a rf2_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xrf2_1 rf2_1 mf vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xrf4_0 a rf4_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xrf4_1 rf4_1 rf4_2 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xrf4_2 rf4_2 rf4_3 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xrf4_3 rf4_3 mf vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xsfn mf vdd b vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ always on, 7/4 of the branch 3 switch
xsfp mf vss b vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58

* BRANCH 3
xr3_0 a m3 vss sky130_fd_pr__res_high_po w=1.41 l=4.48 $ 1 unit in series
xs3n m3 on3 b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ scaled to the branch conductance
xs3p m3 code3 b vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ conducts only when n1 rises in slew

* BRANCH 2
xr2_0 a r2_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.48 $ 2 units in series
xr2_1 r2_1 m2 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xs2n m2 on2 b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2p m2 code2 b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BRANCH 1
xr1_0 a r1_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.48 $ 4 units in series
xr1_1 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xr1_2 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xr1_3 r1_3 m1 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xs1n m1 on1 b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1p m1 code1 b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* BRANCH 0
xr0_0 a r0_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.48 $ 8 units in series
xr0_1 r0_1 r0_2 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xr0_2 r0_2 r0_3 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xr0_3 r0_3 r0_4 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xr0_4 r0_4 r0_5 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xr0_5 r0_5 r0_6 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xr0_6 r0_6 r0_7 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xr0_7 r0_7 m0 vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xs0n m0 on0 b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs0p m0 code0 b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends rtrim
