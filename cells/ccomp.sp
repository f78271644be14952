.subckt ccomp top bot

* 8.0 pF at 2 fF/um2 in five plates; the kit grows each side by 0.15 um
xc0 top bot sky130_fd_pr__cap_mim_m3_1 w=27.98 l=27.98
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=27.98 l=27.98
xc2 top bot sky130_fd_pr__cap_mim_m3_1 w=27.98 l=27.98
xc3 top bot sky130_fd_pr__cap_mim_m3_1 w=27.98 l=27.98
xc4 top bot sky130_fd_pr__cap_mim_m3_1 w=27.98 l=27.98

.ends ccomp
