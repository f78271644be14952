.subckt ccomp top bot

* 6.0 pF at 2 fF/um2 in four plates; the kit grows each side by 0.15 um
xc0 top bot sky130_fd_pr__cap_mim_m3_1 w=27.09 l=27.09
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=27.09 l=27.09
xc2 top bot sky130_fd_pr__cap_mim_m3_1 w=27.09 l=27.09
xc3 top bot sky130_fd_pr__cap_mim_m3_1 w=27.09 l=27.09

.ends ccomp
