.subckt sampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* SAMPLING CAPACITOR
* Four 22.2 um plates keep each side under the 30 um MIM limit, 4.0 pF in all at tt.
* 4 pF halves the kT/C power of 2 pF.
xcs0 x b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs1 x b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs2 x b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs3 x b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* S1 INPUT SWITCH
* S1's capacitance against level, drawn through the 100 ohm source, sets the tracking
* harmonic more than its resistance does. The p channel forms as the level rises and
* adds capacitance while the n channel and the n+ junctions lose it, so the n device
* is the wider one. 14.1 ohm of change over 0.5 to 1.3 V at ss, 125 C, 1.7 V. A wider
* n device lowers the harmonic further but loads phi1 and the bottom plate and costs
* settling at the slow corners.
xs1n b phi1 vin vss sky130_fd_pr__nfet_01v8_lvt w=1600 l=0.15 nf=160 ad=232 as=234.9 pd=1646.4 ps=1666.98
xs1p b phi1b vin vdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=16 ad=87 as=97.875 pd=604.64 ps=680.22

* S3 FLIP SWITCH
* twice the 2 pF switch, so its pole with Cs inside the hold loop stays near 1.7 GHz
xs3n vout phi2 b vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* n to p 1 to 4 for a flat resistance; its capacitance hardly moves the harmonic
xs3p vout phi2b b vdd sky130_fd_pr__pfet_01v8 w=640 l=0.15 nf=16 ad=92.8 as=104.4 pd=644.6 ps=725.2

* S4 FEEDBACK SWITCH
* Both sides sit at vcm, where a p device would barely conduct at ss, so S4 is an n device
* alone and phi1eb is left unused.
* 16 um keeps the track-loop pole of S4 with Cs near 0.5 GHz at tt; its fixed charge
* lands on twice the capacitance, so the step on x stays as with 2 pF
xs4n vout phi1e x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends sampler
