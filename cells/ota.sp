.subckt ota vinp vinn vout n1 vbp5 vbp7 vdd vss

* INPUT PAIR
* gm/ID about 16 at 204 uA each, gm1 3.3 mS against 8 pF of Cc. Wide for a low VSG, so
* the tail keeps 0.2 V over M5's VDSsat at ss, 1.7 V and -40 C; L 0.8 for the gain at
* 125 C. The well stays on vdd: its body effect raises VSG most at ff and 125 C, where
* the pair's own headroom is shortest.
xm1 n1 vinp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.8 nf=80 ad=174 as=178.3 pd=1223 ps=1254
xm2 d2 vinn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.8 nf=80 ad=174 as=178.3 pd=1223 ps=1254

* MIRROR LOAD
* lvt at gm/ID about 17.5 keeps d2 and n1 low enough for the pair at ff and 125 C.
* 0.75 kohm in each source (gm3 R about 2.6) divides the mirror's noise current by
* about 3.6 at a cost of 0.15 V.
xm3 d2 d2 s3 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
xm4 n1 d2 s4 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
xr3 s3 vss vss sky130_fd_pr__res_high_po w=5.73 l=12
xr4 s4 vss vss sky130_fd_pr__res_high_po w=5.73 l=12

* TAIL
* 407 uA, 20.35 times its own 20 uA diode, gm/ID about 11. The rising full-scale step
* slews on this current into Cc. It is kept a little below M7's share, so that M7
* carries the slew into Cc and the load with M6 still on. Its gate line is not M7's:
* the output kicks M7's line through Cgd at every step, and a tail current that
* followed that line moved the pair's VSG, and with it X's charge and the held output.
xm5 tail vbp5 vdd vdd sky130_fd_pr__pfet_01v8 w=489 l=1 nf=24 ad=70.89 as=76.8 pd=495.7 ps=537

* SECOND STAGE
* 907 uA for the rising slew into Cc and the hold load. At ss and 125 C the slew leaves
* M6 about 100 uA, so M7 follows M5 to keep M6 on. M6 at gm/ID about 15 keeps n1
* low; at 384 um the 907 uA raised n1 until M1 kept 0.17 V and the gain fell to 1926
* at ff, 1.7 V and 125 C. 57 ohm in its source (gm6 R about 0.7) brings its excess
* noise from about 2.7 to 2.0 times 4kT gm. M7, 11.34 times its 80 uA diode, gives gm7
* of about 10 mS, below the 12 mS of M6.
xm6 vout n1 s6 vss sky130_fd_pr__nfet_01v8 w=422.4 l=0.8 nf=16 ad=61.25 as=68.9 pd=427.46 ps=480.92
xrs6_0 s6 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.74
xrs6_1 s6 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.74
xrs6_2 s6 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.74
xrs6_3 s6 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.74
xm7 vout vbp7 vdd vdd sky130_fd_pr__pfet_01v8 w=1089 l=1 nf=45 ad=667.9 as=161.4 pd=1168.4 ps=1127.2

* OUTPUT LOAD
* 4.9 pF raises the second stage's effective load and so lowers its kT/C noise in hold
xcl0 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xcl1 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xcl2 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xcl3 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7

.ends ota
