* censettle estimated wire loads
* 2 fF a net plus 0.1 fF/um of estimated route, and the metal-3 plate of each MIM
* at 12.4 aF/um2 to substrate. A drawn block's own nets leave this list once its
* extraction is simulated.
.subckt censettle_wires vin vcm ibias clk code3 code2 code1 code0 vout phi2e phi2eb
+ vbp phi1 phi1b phi1e phi1eb phi2 phi2b b x n1 nz vss

* PINS
cvin vin vss 14f            $ 120 um to S1
cvcm vcm vss 14f            $ 120 um to bias and ota
cibias ibias vss 8f         $ 60 um
cclk clk vss 7f             $ 50 um
ccode3 code3 vss 7f
ccode2 code2 vss 7f
ccode1 code1 vss 7f
ccode0 code0 vss 7f
cphi2e phi2e vss 14f        $ 120 um to the pin
cphi2eb phi2eb vss 14f

* SIGNAL PATH
cvout vout vss 17f          $ 150 um; ccomp's plate is in its extraction
cb b vss 33.0f              $ 60 um, plus 25.0 fF plate of Cs (2020 um2)
cx x vss 10f                $ 80 um
cn1 n1 vss 6f               $ 40 um
cnz nz vss 5f               $ 30 um

* BIAS AND CLOCKS
cvbp vbp vss 10f            $ 80 um
cphi1 phi1 vss 17f          $ 150 um to S1
cphi1b phi1b vss 17f
cphi1e phi1e vss 17f        $ 150 um to S4
cphi1eb phi1eb vss 17f
cphi2 phi2 vss 17f          $ 150 um to S3
cphi2b phi2b vss 17f

.ends censettle_wires
