.subckt ota vinp vinn vout n1 vbp vdd vss

* INPUT PAIR
* gm/ID about 12.5 at 195 uA each, gm1 2.4 mS against 8 pF of Cc. L 0.8 for the
* first-stage gain at 125 C; lvt with the well on the tail leaves M5 its headroom at
* ss, 1.7 V and -40 C.
xm1 n1 vinp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.8 nf=80 ad=174 as=178.3 pd=1223 ps=1254
xm2 d2 vinn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.8 nf=80 ad=174 as=178.3 pd=1223 ps=1254

* MIRROR LOAD
* lvt at gm/ID about 14.5 keeps d2 and n1 low for the pair's headroom. 1.2 kohm in each
* source (gm3 R about 3.4) divides the mirror's noise current by about 4.4 at a cost
* of 0.23 V.
xm3 d2 d2 s3 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
xm4 n1 d2 s4 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
xr3 s3 vss vss sky130_fd_pr__res_high_po w=5.73 l=12
xr4 s4 vss vss sky130_fd_pr__res_high_po w=5.73 l=12

* TAIL
* 390 uA, four times the vbp diode, gm/ID about 9.5
xm5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=1 nf=24 ad=65.25 as=70.69 pd=457 ps=495

* SECOND STAGE
* 790 uA for the rising slew into Cc and the hold load. M6 at gm/ID about 12; 115 ohm in
* its source (gm6 R about 1.05) brings its excess noise from about 2.7 to 1.9 times
* 4kT gm at the cost of half its transconductance. M7, eight times the vbp diode,
* at gm/ID 9.5 gives gm7 of 7.5 mS, below the 9.3 mS of M6.
xm6 vout n1 s6 vss sky130_fd_pr__nfet_01v8 w=384 l=0.8 nf=16 ad=55.68 as=62.64 pd=388.6 ps=437.2
xrs6_0 s6 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.74
xrs6_1 s6 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.74
xrs6_2 s6 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.74
xrs6_3 s6 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.74
xm7 vout vbp vdd vdd sky130_fd_pr__pfet_01v8 w=900 l=1 nf=45 ad=130.5 as=133.4 pd=913 ps=933.3

* OUTPUT LOAD
* 4.9 pF raises the second stage's effective load and so lowers its kT/C noise in hold
xcl0 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xcl1 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xcl2 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xcl3 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7

.ends ota
