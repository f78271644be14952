.subckt bias ibias vcm vbp5 vbp7 vdd vss

* REFERENCE DIODE
* gm/ID 10 at 10 uA, 2.5 uA/um; long L for matching
* 20 kohm in its source and in each sink's (gm R about 2, 0.2 V) divides the drain
* noise of the diode and the sinks by about 9 in power. The diode's noise reaches M7
* with a current gain of 90.
xref ibias ibias sref vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref sref vss vss sky130_fd_pr__res_high_po w=0.69 l=42

* NMOS MIRROR, TEN UNITS OF THE DIODE AND ITS RESISTOR
* Two units feed the tail line and eight the load line, 100 uA in all as before the split.
xsink0 vbp5 ibias ssink0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink0 ssink0 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink1 vbp5 ibias ssink1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink1 ssink1 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink2 vbp7 ibias ssink2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink2 ssink2 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink3 vbp7 ibias ssink3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink3 ssink3 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink4 vbp7 ibias ssink4 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink4 ssink4 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink5 vbp7 ibias ssink5 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink5 ssink5 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink6 vbp7 ibias ssink6 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink6 ssink6 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink7 vbp7 ibias ssink7 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink7 ssink7 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink8 vbp7 ibias ssink8 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink8 ssink8 vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xsink9 vbp7 ibias ssink9 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink9 ssink9 vss vss sky130_fd_pr__res_high_po w=0.69 l=42

* TAIL LINE
* 20 uA at 0.83 uA/um, the density that M5 mirrors 20.35 times. M7 is not on this line,
* so no output step kicks it, and the pair's VSG and X's charge do not follow the
* output's history.
xpdiode5 vbp5 vbp5 vdd vdd sky130_fd_pr__pfet_01v8 w=23.69 l=1 nf=1 ad=3.44 as=4.12 pd=24.0 ps=28.78

* LOAD LINE
* 80 uA at the same density, mirrored 11.34 times by M7. The density is low enough for
* M5 to keep 0.2 V at ss, 1.7 V and -40 C, and for M7 at ss, 1.7 V and 125 C with 1.3 V
* out. The diodes are set on M5's and M7's currents at tt (407 and 907 uA), where the
* compensation and the power were set, not on the ratios: the one-finger tail diode is
* 1% narrower and the load diode 0.5% wider than its ratio.
xpdiode7 vbp7 vbp7 vdd vdd sky130_fd_pr__pfet_01v8 w=96.19 l=1 nf=4 ad=13.95 as=16.74 pd=97.45 ps=116.9

* LOAD LINE DECOUPLING
* Every output step moves this line through M7's Cgd, and the held output follows its
* recovery. 10.4 pF of MIM beside the 5.4 pF of M7's gates keeps the kick small. Half
* the plates go to vss so that the line starts near mid-supply: with all of them on vdd
* the line rose with the ramp, and the 80 uA sinks left the held output 100 ns late at
* ss, 1.7 V and -40 C.
xdecouple_vbp7_0 vbp7 vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp7_1 vbp7 vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp7_2 vbp7 vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp7_3 vbp7 vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp7_4 vbp7 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp7_5 vbp7 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp7_6 vbp7 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_vbp7_7 vbp7 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VCM DECOUPLING
* One 25 um plate, 1.3 pF. The input pair's gate adds about 5 pF, so vcm recovers
* with about 6 ns on the 1 kohm source. The pair turns back on at the end of every
* slew and pulls vcm by up to 7 mV, and the held output moves by about twice that
* error. With four plates the kick still moved it by 0.7 mV at the end of the hold at
* ss and 125 C. No plate at all puts the output noise over its limit at ff and 125 C.
* The metal-3 plate (c1) on vss shorts its substrate parasitic.
xdecouple0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends bias
