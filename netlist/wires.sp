* censettle estimated wire loads
* 2 fF a net plus 0.1 fF/um of estimated route, and the metal-3 plate of each MIM
* at 12.4 aF/um2 to substrate. A drawn block's own nets leave this list once its
* extraction is simulated. The clock generator's inner nets are loaded by the same rule
* inside the cell, so that every deck that places it alone carries them too.
.subckt censettle_wires vin vcm ibias clk code3 code2 code1 code0 vout phi2e phi2eb
+ vbp5 vbp7 phi1 phi1b phi1e phi1eb phi2 phi2b b x n1 nz vss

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
cb b vss 42.0f              $ 60 um, plus 34.0 fF plate of Cs (2738 um2)
cx x vss 10f                $ 80 um
cn1 n1 vss 6f               $ 40 um
cnz nz vss 5f               $ 30 um

* BIAS
cvbp5 vbp5 vss 10f          $ 80 um
cvbp7 vbp7 vss 10f          $ 80 um

* CLOCK LINES
* A switch's gate wiring is counted as route: a strap along the gate contacts at
* 0.5 um a finger, a spine of 13 um a row where the fingers sit in several rows, and
* for fingers of 20 um or more a strap at each end joined by a return as long as a
* finger. phi1 and phi2 also run 5 um back to the sense chain inside the generator.
cphi1 phi1 vss 17.8f        $ 158 um: 150 to the bootstrap, straps 2.5 (xon, delay and release gates, 5 fingers), 5
cphi1b phi1b vss 17.3f      $ 153 um: 150 to S1, S1 p strap 2 (4 fingers of 12.5 um), xgateoff 0.5
cphi1e phi1e vss 17f        $ 150 um to S4, one finger
cphi1eb phi1eb vss 17f      $ 150 um to the sampler
cphi2 phi2 vss 18.3f        $ 163 um: 150 to S3, S3 n strap 8 (16 fingers), 5
cphi2b phi2b vss 22.8f      $ 208 um: 150 to S3, S3 p straps 16 (16 fingers of 40 um) and return 42

.ends censettle_wires
