ota open-loop DC gain with vout held near 0.9 V and its compensation and load in place
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS, as the bias cell makes vbp
ibias vdd ibias 10u
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7

* VCM THROUGH ITS SOURCE RESISTANCE, AC DRIVE
vcm vcms 0 dc 0.6 ac 1
rcm vcms vinp 1k
xdecouple vinp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* The held level comes through 1 Tohm from vout with a 0.3 V shift, which stands in for the
* charge on Cs, so vout sits 0.3 V above vcm and the loop is open above a fraction of a hertz.
vshift vout shifted dc 0.3
rhold shifted vinn 1e12
xcs vinn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* COMPENSATION AND LOAD
xrz n1 nz vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xcc nz vout sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xload vout vss sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3

xdut vinp vinn vout n1 vbp vdd vss ota

.control
set num_threads=1
op
let vout_v = v(vout)
echo vout_v = $&vout_v
ac dec 10 1 100
let gain = abs(v(vout) / (v(vinp) - v(vinn)))
let dc_gain = gain[0]
echo dc_gain = $&dc_gain
.endc
.end
