.subckt sampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* SAMPLING CAPACITOR
* Two 22.2 um plates keep each side under the 30 um MIM limit, 2.0 pF in all at tt
xcs0 x b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* second half of Cs
xcs1 x b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* S1 INPUT SWITCH
* wide enough to hold the change over 0.5 to 1.3 V to 13.6 ohm at ss 125 C 1.7 V
xs1n b phi1 vin vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=58 as=58 pd=211.6 ps=231.6
* n to p width 1 to 4 keeps the resistance flat across the swing
xs1p b phi1b vin vdd sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=20 ad=232 as=232 pd=811.6 ps=891.6

* S3 FLIP SWITCH
* at most 47 ohm at tt, under 0.1 ns with Cs inside the hold loop
xs3n vout phi2 b vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.64
* same 1 to 4 ratio as S1
xs3p vout phi2b b vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=8 ad=92.8 as=92.8 pd=324.64 ps=404.64

* S4 FEEDBACK SWITCH
* Both sides sit at vcm, where a p device would barely conduct at ss, so S4 is an n device
* alone and phi1eb is left unused.
* 8 um keeps the track-loop pole of S4 with Cs near 0.5 GHz at tt, for about 6 fC of fixed charge
xs4n vout phi1e x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends sampler
