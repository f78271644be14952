* censettle top level
.subckt censettle vdd vss vin vcm ibias clk code3 code2 code1 code0 vout phi2e phi2eb

xbias ibias vcm vbp5 vbp7 vdd vss bias
xclkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd vss clkgen
xsampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss sampler
xota vcm x vout n1 vbp5 vbp7 vdd vss ota
xrtrim n1 nz code3 code2 code1 code0 vdd vss rtrim
xccomp nz vout ccomp

* ESTIMATED WIRING
xwires vin vcm ibias clk code3 code2 code1 code0 vout phi2e phi2eb
+ vbp5 vbp7 phi1 phi1b phi1e phi1eb phi2 phi2b b x n1 nz vss censettle_wires

.ends censettle
