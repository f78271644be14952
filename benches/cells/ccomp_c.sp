ccomp capacitance between its plates at 1 MHz

* DRIVE
* Both plates sit at half the supply, near vout and nz in use, each through a 50 ohm source.
vtop top_source 0 dc {vdd / 2} ac 1
rtop top_source top 50
vbottom bottom_source 0 dc {vdd / 2}
rbottom bottom_source bottom 50

xdut top bottom ccomp

.control
set num_threads=1
ac lin 1 1meg 1meg

* The current through the plates, which enters vbottom at its positive node, over the voltage across them
let admittance = i(vbottom) / (v(top) - v(bottom))
let c_pf = imag(admittance) / (2 * pi * 1meg) * 1e12
print c_pf
.endc

.end
