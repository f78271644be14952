ccomp capacitance between its plates at 1 MHz
vtop top 0 dc 0.9 ac 1
vbot bot 0 dc 0.9
xdut top bot ccomp
.ac lin 1 1meg 1meg

.control
run
let c = imag(i(vbot)) / (2 * pi * 1e6)
let c_pf = c * 1e12
print c_pf
.endc
.end
