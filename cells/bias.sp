.subckt bias ibias vcm vbp vdd vss

* REFERENCE DIODE
* gm/ID 10 at 10 uA, 2.5 uA/um; long L for matching
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS MIRROR, TEN UNITS OF THE DIODE
* 100 uA, so that the diode can pull vbp down from vdd within the supply ramp's first 250 ns
xsink0 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink5 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink6 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink7 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink8 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink9 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS DIODE
* 100 uA at 0.89 uA/um, the density that M5 and M7 mirror; low enough for M5 to keep
* its headroom at ss, 1.7 V and -40 C
xpdiode vbp_diode vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=112.5 l=1 nf=5 ad=16.31 as=19.57 pd=113.9 ps=136.7

* VBP FILTER
* 2 kohm and the diode's 1 kohm with 5.1 pF of MIM and the about 7 pF of the M5 and M7 gates,
* a pole near 5 MHz, well below the hold loop's crossover. Its 30 ns time constant lets vbp
* recover from the supply ramp, and from the kick of M7's Cgd at each step, within a period.
xfilter vbp_diode vbp vss sky130_fd_pr__res_high_po w=1.41 l=8.8
xfilter_cap0 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xfilter_cap1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xfilter_cap2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xfilter_cap3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VCM DECOUPLING
* sixteen 25 um plates, 20.5 pF in all, a pole near 8 MHz with the 1 kohm source;
* the metal-3 plate (c1) on vss shorts its substrate parasitic
xdecouple0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends bias
