.subckt ota vinp vinn vout n1 vbp vdd vss

* INPUT PAIR
* gm/ID about 12 at 200 uA each, gm1 about 2.4 mS against Cc of 6 pF. L 0.8 for the
* first-stage gain at 125 C. lvt with the well on the tail keeps the tail low enough
* for M5 at ss, 1.7 V, -40 C.
xm1 n1 vinp tail vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.8 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.4
xm2 d2 vinn tail vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.8 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.4

* MIRROR LOAD
* nfet_01v8 at gm/ID about 12; 500 ohm in each source lowers the mirror's noise
* current by about 2 and costs 0.1 V, all that the pair's drain can give at ff_hot
xm3 d2 d2 s3 vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm4 n1 d2 s4 vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xr3 s3 vss vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xr4 s4 vss vss sky130_fd_pr__res_high_po w=5.73 l=7.53

* TAIL
* 400 uA, ten times the vbp diode
xm5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=16 ad=43.5 as=48.94 pd=304.6 ps=342.7

* SECOND STAGE
* 800 uA, enough for the rising slew with 6 pF of Cc and the hold load. M6 sits at
* gm/ID about 11, so n1 stays low and gm7 is about 0.6 gm6.
xm6 vout n1 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.8 nf=8 ad=27.84 as=34.8 pd=194.3 ps=242.9
* twenty times the vbp diode
xm7 vout vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 nf=30 ad=87 as=92.8 pd=608.7 ps=649.3

* OUTPUT LOAD
* 2 pF lowers the second stage's noise, kT/C on the output node
xcl0 vout vss sky130_fd_pr__cap_mim_m3_1 w=22.06 l=22.06
xcl1 vout vss sky130_fd_pr__cap_mim_m3_1 w=22.06 l=22.06

.ends ota
