.subckt ccomp top bot

* 2.0 pF at 2 fF/um2; the kit grows each side by 0.15 um
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends ccomp
