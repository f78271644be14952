.subckt bias ibias vcm vbp vdd vss

* REFERENCE DIODE
* gm/ID 10 at 10 uA, 2.5 uA/um; long L for matching
* 20 kohm in its source and in each sink's (gm R about 2, 0.2 V) divides the drain
* noise of the diode and the sinks by about 9 in power. The diode's noise reaches M7
* with a current gain of 90, and the output bias term fell from 55 to 27 uV at tt.
xref ibias ibias sref vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref sref vss vss sky130_fd_pr__res_high_po w=0.69 l=42

* NMOS MIRROR, TEN UNITS OF THE DIODE AND ITS RESISTOR
* 100 uA, so that the diode can pull vbp down from vdd within the supply ramp's first 250 ns
xsink0 vbp ibias ssink0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink0 ssink0 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink1 vbp ibias ssink1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink1 ssink1 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink2 vbp ibias ssink2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink2 ssink2 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink3 vbp ibias ssink3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink3 ssink3 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink4 vbp ibias ssink4 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink4 ssink4 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink5 vbp ibias ssink5 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink5 ssink5 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink6 vbp ibias ssink6 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink6 ssink6 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink7 vbp ibias ssink7 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink7 ssink7 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink8 vbp ibias ssink8 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink8 ssink8 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink9 vbp ibias ssink9 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink9 ssink9 vss vss sky130_fd_pr__res_high_po w=0.69 l=42

* PMOS DIODE
* 100 uA at 0.83 uA/um, the density that M5 and M7 mirror. It is low enough for M5 to
* keep 0.2 V at ss, 1.7 V and -40 C, and for M7 at ss, 1.7 V and 125 C with 1.3 V out.
* 119.64 rather than 120 um: the degenerated sinks give 0.3% less current at tt (0.6% at
* ss and 125 C), and the narrower diode puts M5 and M7 back at tt where the compensation
* and the power were set.
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=119.64 l=1 nf=5 ad=17.35 as=20.82 pd=121.2 ps=145.3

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
