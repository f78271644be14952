.subckt bias ibias vcm vbp vdd vss

* REFERENCE DIODE
* gm/ID 10 at 10 uA, 2.5 uA/um; long L for matching
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS MIRROR, TEN UNITS OF THE DIODE
* 100 uA. The amplifier's drains kick vbp through about 0.2 pF, and the diode's gm
* (1 mS) against the 6 pF of gates on vbp sets how fast the load current recovers
* in hold. 20 uA left a 2 mV tail past 20 ns.
xsink0 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink5 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink6 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink7 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink8 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink9 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS DIODE
* 1 uA/um at 100 uA, the density that the amplifier mirrors from vbp
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7

* VCM DECOUPLING
* four 25 um plates, 5.1 pF in all; the metal-3 plate (c1) on vss shorts its substrate parasitic
xdecouple0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends bias
