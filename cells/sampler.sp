.subckt sampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* SAMPLING CAPACITOR
* Five 23.4 um plates, 5.5 pF at tt, each side under the 30 um MIM limit. X keeps its
* charge when S4 opens, so X's own noise reaches the held output with the weight
* 1 + Cp/Cs. At 4 pF that weight was 1.42 at ff and 125 C and the held noise read
* 160 uV; 5.5 pF brings the weight to 1.30 and raises the hold loop's feedback factor.
xcs0 x b sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xcs1 x b sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xcs2 x b sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xcs3 x b sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xcs4 x b sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4

* S1 INPUT SWITCH
* S1's n gate is bootstrapped to vin plus about 0.85 vdd in track, so its resistance no
* longer follows the level. Driven by phi1, the 1600 um device still reached 204 ohm near
* 1.0 V at ss, 1.7 V and -40 C, and with the 600 um p device it put about 2.5 pF of
* junction on b, 0.4 pF of it level-dependent; a wider switch only moves that trade.
* Under the bootstrap a 200 um device gives 3.9 to 4.3 ohm at that corner, and the
* sine record there reads 79.5 dB on transistors. The p device is kept small, because
* its channel and junction charge against level is now the larger harmonic.
xs1n b gate vin vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xs1p b phi1b vin vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74

* S1 GATE BOOTSTRAP
* Hold: cboot is charged to vdd between top and bot, and gate is pulled to vss. Track:
* xbot puts bot on vin and xtop connects top to gate, so the gate rides vin with the
* charge of cboot, 1.41 to 1.47 V above it at ss, 1.7 V and -40 C.
* Stress: top and gate reach vin + 0.85 vdd only in track, when every device on them
* has vin, bot or top on its other side, and xprotect (gate at vdd) takes the drop that
* xgateoff would see. The gate oxide of xs1n and xbot faces the channel at vin. The
* three p devices on top have their n-well on top, because top rises above vdd and
* would forward-bias a well tied to vdd.
* At 1.9 V some sampler devices see more than the supply: internal nodes of the
* bottom-plate release logic below overshoot vdd at phi1 edges, and one floats below
* vss through the hold. No bench bounds device voltages yet.
* 2 pF against about 0.4 pF on gate
xcboot0 top bot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcboot1 top bot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* recharges cboot in the 50 ns hold
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop gate ptop top top sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbot bot gate vin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate of xtop: on bot in track, on top in hold
xon ptop phi1 bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff ptop gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The wide lvt xprotect over a narrow xgateoff keeps mid near vdd less a threshold while
* gate falls from its peak, which holds the drain-source voltage of xprotect near vdd.
xprotect gate vdd mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgateoff mid phi1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* BOTTOM PLATE RELEASE
* xdischarge lets go of bot only once phi1_late rises, after xbot conducts, and grips it
* as soon as phi1 falls. Released with phi1, bot was pulled 0.5 V below vss by the charge
* that gate takes from cboot before xbot turns on.
xdischarge bot release vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 um lengths for the delay
xdelay1n phi1_slow phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1p phi1_slow phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2n phi1_late phi1_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2p phi1_late phi1_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* release = not (phi1 and phi1_late)
xreleasena release phi1 release_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreleasenb release_mid phi1_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreleasepa release phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreleasepb release phi1_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ESTIMATED WIRING OF THE BOOTSTRAP
* These nets stay inside the cell, where the wire list cannot reach them, so their
* estimates sit here by the same rule: 2 fF a net, 0.1 fF/um of route, the metal-3
* plate of cboot on bot, and about 25 fF of n-well under the three p devices on top.
cwire_gate gate vss 10f     $ 80 um to the 20 fingers of xs1n
cwire_top top vss 31f       $ 40 um and the n-well
cwire_bot bot vss 18f       $ 40 um and 12.2 fF of plate
cwire_ptop ptop vss 3f
cwire_mid mid vss 2f
cwire_release release vss 2f
cwire_release_mid release_mid vss 2f
cwire_phi1_slow phi1_slow vss 2f
cwire_phi1_late phi1_late vss 2f

* S3 FLIP SWITCH
* twice the switch for 2 pF of Cs, sized when Cs was 4 pF; its pole with Cs inside the
* hold loop sits far above the loop's crossover
xs3n vout phi2 b vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* n to p 1 to 4 for a flat resistance; its capacitance hardly moves the harmonic
xs3p vout phi2b b vdd sky130_fd_pr__pfet_01v8 w=640 l=0.15 nf=16 ad=92.8 as=104.4 pd=644.6 ps=725.2

* S4 FEEDBACK SWITCH
* Both sides sit at vcm, where a p device would barely conduct at ss, so S4 is an n device
* alone and phi1eb is left unused.
* 16 um keeps the track-loop pole of S4 with Cs near 0.5 GHz at tt (sized for 4 pF of Cs)
xs4n vout phi1e x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends sampler
