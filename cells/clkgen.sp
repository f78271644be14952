.subckt clkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd vss

* INPUT BUFFER
* PMOS are 2.4 to 2.5 times the NMOS width for equal edges, and series pairs 4 times.
* 1 um keeps the load on the clock pin small
xclkinn clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkinp clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* fans out to the latch and the hold-end delay
xclkbufn clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkbufp clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* HOLD-END DELAY
* track_off rises four slow stages after clk falls and falls as soon as clk rises.
* Starting hold late keeps the hold window under 48 ns at the fast corner. Six stages
* put it under 44 ns at ss, 125 C once the inner wiring was loaded.
xhold1n hold_delay1 clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1p hold_delay1 clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold2n hold_delay2 hold_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2p hold_delay2 hold_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold3n hold_delay3 hold_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold3p hold_delay3 hold_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold4n clk_late hold_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold4p clk_late hold_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdendna track_off clk_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdendnb track_off clk_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdendpa holdend_mid clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdendpb track_off clk_late holdend_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NON-OVERLAP LATCH
* Each side waits for the other phase's driven output, seen through two slow stages
* that set the gap to about 1.5 ns at tt.
xsense1_1n sense1_delay1 phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense1_1p sense1_delay1 phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense1_2n phi1_sense sense1_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense1_2p phi1_sense sense1_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense2_1n sense2_delay1 phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense2_1p sense2_delay1 phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense2_2n phi2_sense sense2_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense2_2p phi2_sense sense2_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch1na latch1 track_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch1nb latch1 phi2_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch1pa latch1_mid track_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch1pb latch1 phi2_sense latch1_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch2na latch2 clk_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch2nb latch2 phi1_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch2pa latch2_mid clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch2pb latch2 phi1_sense latch2_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHASE 1 EARLY LEAD
* 0.45 um stages keep the lead of phi1e inside 0.5 to 1.5 ns from ff, -40 C to ss, 125 C.
xlead1_1n lead1_delay1 latch1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead1_1p lead1_delay1 latch1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead1_2n lead1_delay2 lead1_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead1_2p lead1_delay2 lead1_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead1_3n lead1_delay3 lead1_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead1_3p lead1_delay3 lead1_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead1_4n latch1_late lead1_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead1_4p latch1_late lead1_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down matches the late gate, so both phases rise together
xearly1n phi1e_n latch1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly1p phi1e_n latch1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* rises with the latch, falls after the lead
xlate1na phi1_n latch1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate1nb phi1_n latch1_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate1pa late1_mid latch1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate1pb phi1_n latch1_late late1_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHASE 2 EARLY LEAD
* 0.45 um stages, as in phase 1
xlead2_1n lead2_delay1 latch2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead2_1p lead2_delay1 latch2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead2_2n lead2_delay2 lead2_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead2_2p lead2_delay2 lead2_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead2_3n lead2_delay3 lead2_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead2_3p lead2_delay3 lead2_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead2_4n latch2_late lead2_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead2_4p latch2_late lead2_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down matches the late gate, so both phases rise together
xearly2n phi2e_n latch2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly2p phi2e_n latch2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* rises with the latch, falls after the lead
xlate2na phi2_n latch2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate2nb phi2_n latch2_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate2pa late2_mid latch2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate2pb phi2_n latch2_late late2_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPLEMENT DRIVERS
* The complement path has an always-on transmission gate where the true path has its
* first inverter. The two paths are matched by size alone: cross-coupled ties between
* them cost about 5 uW at tt and are not needed for the 0.15 ns skew.

* PHI1 DRIVERS
xphi1_firstn phi1_first phi1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi1_firstp phi1_first phi1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* always-on gate in place of one inverter
xphi1_passn phi1_pass vdd phi1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi1_passp phi1_pass vss phi1_n vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xphi1_pren phi1_pre phi1_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi1_prep phi1_pre phi1_first vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xphi1_prebn phi1_preb phi1_pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi1_prebp phi1_preb phi1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* phi1 drives only the bootstrap's small gates and the sense chain, about as much as phi1e,
* so the whole path is sized as phi1e's. A stronger phi1 falls sooner and eats into the
* lead of phi1e, which was 0.44 ns at ff, -40 C with the driver sized for a 1600 um S1.
xphi1_driven phi1 phi1_pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphi1_drivep phi1 phi1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* S1's 50 um p device and xgateoff, about twice the load of phi1
xphi1_drivebn phi1b phi1_preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi1_drivebp phi1b phi1_preb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* PHI1E DRIVERS
xphi1e_firstn phi1e_first phi1e_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi1e_firstp phi1e_first phi1e_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xphi1e_passn phi1e_pass vdd phi1e_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi1e_passp phi1e_pass vss phi1e_n vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xphi1e_pren phi1e_pre phi1e_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi1e_prep phi1e_pre phi1e_first vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xphi1e_prebn phi1e_preb phi1e_pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi1e_prebp phi1e_preb phi1e_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* drives S4 gate, a few fF
xphi1e_driven phi1e phi1e_pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphi1e_drivep phi1e phi1e_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* drives only its wire; the smallest device, lengthened to follow phi1e
xphi1e_drivebn phi1eb phi1e_preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi1e_drivebp phi1eb phi1e_preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* PHI2 DRIVERS
xphi2_firstn phi2_first phi2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi2_firstp phi2_first phi2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xphi2_passn phi2_pass vdd phi2_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi2_passp phi2_pass vss phi2_n vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* true predriver, a quarter of the driver
xphi2_pren phi2_pre phi2_first vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphi2_prep phi2_pre phi2_first vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* complement predriver, a quarter of the driver
xphi2_prebn phi2_preb phi2_pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi2_prebp phi2_preb phi2_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* drives S3 n gates
xphi2_driven phi2 phi2_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi2_drivep phi2 phi2_pre vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* drives S3 p gates
xphi2_drivebn phi2b phi2_preb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi2_drivebp phi2b phi2_preb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PHI2E DRIVERS
xphi2e_firstn phi2e_first phi2e_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi2e_firstp phi2e_first phi2e_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xphi2e_passn phi2e_pass vdd phi2e_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi2e_passp phi2e_pass vss phi2e_n vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* true predriver, a quarter of the driver
xphi2e_pren phi2e_pre phi2e_first vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphi2e_prep phi2e_pre phi2e_first vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* complement predriver, a quarter of the driver
xphi2e_prebn phi2e_preb phi2e_pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi2e_prebp phi2e_preb phi2e_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* drives the converter switch and its wire
xphi2e_driven phi2e phi2e_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi2e_drivep phi2e phi2e_pre vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* drives the converter switch and its wire
xphi2e_drivebn phi2eb phi2e_preb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi2e_drivebp phi2eb phi2e_preb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ESTIMATED WIRING
* The cell is not drawn, so its inner nets carry wire estimates by the rule of the
* top level's wiring: 2 fF a net plus 0.1 fF/um of route, for a block of about 60 by
* 30 um with the driver columns on the side facing the sampler. The shared diffusion
* between stacked devices (the _mid nodes) has no route. These leave with the
* estimates once the cell is drawn and extracted.
cwire_clk_n clk_n vss 2.5f                    $ 5 um
cwire_clk_p clk_p vss 5f                      $ 30 um to the hold-end delay and gate and latch 2
cwire_hold_delay1 hold_delay1 vss 2.4f        $ 4 um
cwire_hold_delay2 hold_delay2 vss 2.4f
cwire_hold_delay3 hold_delay3 vss 2.4f
cwire_clk_late clk_late vss 2.8f              $ 8 um
cwire_track_off track_off vss 3.5f            $ 15 um to latch 1
cwire_sense1_delay1 sense1_delay1 vss 2.4f    $ 4 um
cwire_sense2_delay1 sense2_delay1 vss 2.4f
cwire_phi1_sense phi1_sense vss 4.5f          $ 25 um from the driver columns to the latch
cwire_phi2_sense phi2_sense vss 4.5f
cwire_latch1 latch1 vss 4f                    $ 20 um to the lead chain and both gates
cwire_latch2 latch2 vss 4f
cwire_lead1_delay1 lead1_delay1 vss 2.4f      $ 4 um
cwire_lead1_delay2 lead1_delay2 vss 2.4f
cwire_lead1_delay3 lead1_delay3 vss 2.4f
cwire_lead2_delay1 lead2_delay1 vss 2.4f
cwire_lead2_delay2 lead2_delay2 vss 2.4f
cwire_lead2_delay3 lead2_delay3 vss 2.4f
cwire_latch1_late latch1_late vss 2.8f        $ 8 um
cwire_latch2_late latch2_late vss 2.8f
cwire_phi1_n phi1_n vss 4.5f                  $ 25 um to the driver column
cwire_phi1e_n phi1e_n vss 4.5f
cwire_phi2_n phi2_n vss 4.5f
cwire_phi2e_n phi2e_n vss 4.5f
cwire_phi1_first phi1_first vss 2.6f          $ 6 um inside the column
cwire_phi1_pass phi1_pass vss 2.6f
cwire_phi1_pre phi1_pre vss 3f                $ 10 um to the driver gates
cwire_phi1_preb phi1_preb vss 3f
cwire_phi1e_first phi1e_first vss 2.6f
cwire_phi1e_pass phi1e_pass vss 2.6f
cwire_phi1e_pre phi1e_pre vss 3f
cwire_phi1e_preb phi1e_preb vss 3f
cwire_phi2_first phi2_first vss 2.6f
cwire_phi2_pass phi2_pass vss 2.6f
cwire_phi2_pre phi2_pre vss 3f
cwire_phi2_preb phi2_preb vss 3f
cwire_phi2e_first phi2e_first vss 2.6f
cwire_phi2e_pass phi2e_pass vss 2.6f
cwire_phi2e_pre phi2e_pre vss 3f
cwire_phi2e_preb phi2e_preb vss 3f

.ends clkgen
