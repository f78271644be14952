.subckt ota vinp vinn vout n1 vbp vdd vss

* INPUT PAIR
* gm/ID 8.5 at 150 uA, gm1 1.3 mS; L 0.5 keeps the gate load on X and on vcm small
xm1 n1 vinp tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=8 ad=8.7 as=10.9 pd=62.32 ps=77.9
xm2 d2 vinn tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=8 ad=8.7 as=10.9 pd=62.32 ps=77.9

* MIRROR LOAD
* 11 uA/um, the density of xm6, so the systematic offset is small; lvt holds n1 near 0.85 V
xm3 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=2 nf=2 ad=1.96 as=3.91 pd=14.08 ps=28.16
xm4 n1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=2 nf=2 ad=1.96 as=3.91 pd=14.08 ps=28.16

* TAIL
* 1 uA/um from vbp, 300 uA, 150 V/us on 2 pF of Cc
xm5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5

* SECOND STAGE
* 600 uA at the mirror density, gm6 about 2 mS. The rising slew needs more than
* Itail (1 + CL/Cc), about 600 uA with 2 pF on the output and 2 pF of Cc, or xm6 cuts off and
* the output overshoots as n1 recovers.
xm6 vout n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=2 nf=6 ad=7.83 as=10.4 pd=55.74 ps=74.32
* 1 uA/um from vbp, 600 uA
xm7 vout vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 nf=12 ad=87 as=101 pd=603.5 ps=704.1

.ends ota
