.subckt bias ibias vcm vbp vdd vss

* REFERENCE DIODE
* gm/ID 10 at 10 uA, 2.5 uA/um; long L for matching
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS MIRROR, TEN UNITS OF THE DIODE
* 100 uA, so that the diode can pull vbp down from vdd within the supply ramp's first 250 ns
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
* 100 uA at 0.83 uA/um, the density that M5 and M7 mirror. It is low enough for M5 to
* keep 0.2 V at ss, 1.7 V and -40 C, and for M7 at ss, 1.7 V and 125 C with 1.3 V out.
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=5 ad=17.4 as=20.88 pd=121.5 ps=145.7

* VBP DECOUPLING
* 7.7 pF of MIM to vdd with the 7.6 pF of the M5 and M7 gates, on the diode's 0.9 kohm: a
* pole near 12 MHz. No series resistor: each step kicks vbp through M7's Cgd, and the
* 14 ns time constant lets it recover well inside the hold. A 2 kohm filter left a 35 ns
* tail that moved the held output by up to 1 mV. With four plates the kick of the rising
* step still raised the held output by 0.8 mV about 30 ns into the hold.
xdecouple_vbp0 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp5 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VCM DECOUPLING
* One 25 um plate, 1.3 pF. The input pair's gate adds about 5 pF, so vcm recovers
* with about 6 ns on the 1 kohm source. The pair turns back on at the end of every
* slew and pulls vcm by up to 7 mV, and the held output moves by about twice that
* error. With four plates the kick still moved it by 0.7 mV at the end of the hold at
* ss and 125 C. No plate at all puts the output noise over its limit at ff and 125 C.
* The metal-3 plate (c1) on vss shorts its substrate parasitic.
xdecouple0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends bias
