.subckt bias ibias vcm vbp vdd vss

* REFERENCE DIODE
* gm/ID 10 at 10 uA, 2.5 uA/um; long L for matching
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS MIRROR, FOUR UNITS OF THE DIODE
xsink0 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 vbp_diode ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS DIODE
* 40 uA at 1.33 uA/um, gm/ID about 9.5, the density that M5 and M7 mirror
xpdiode vbp_diode vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* VBP FILTER
* 10 kohm with 5.1 pF to vdd, a pole near 3 MHz. The reference and the diodes reach M7
* with a current gain of 20, so their noise is filtered before the amplifier sees it.
* The time constant of 52 ns lets vbp settle within 1 mV before the first held sample.
xfilter vbp_diode vbp vss sky130_fd_pr__res_high_po w=1.41 l=42.2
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
