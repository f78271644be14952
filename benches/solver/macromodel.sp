censettle solver: published two-stage macromodel in unity feedback
* Small-signal model and values of the thesis "Operational Amplifier Compensation
* using Doublet-Decompression for Switched-Capacitor Circuits", section
* "Compensation Considerations". Ideal elements: a reference circuit, not the macro.

.param rz=18.2k cc=3.27p

* FIRST STAGE
g1 n1 0 in out 85u
r1 n1 0 826.45k
c1 n1 0 1.07p

* COMPENSATION
cc n1 nz {cc}
rz nz out {rz}

* SECOND STAGE
g2 out 0 n1 0 250u
r2 out 0 187.26k
c2 out 0 10.3p

* STEP
vin in 0 pulse(0 1 0 1p 1p 10u 20u)

.options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=trap
.tran 1n 2u 0 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out)
.endc
.end
