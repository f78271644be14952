rtrim resistance against code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rtrim.sp

vdd vdd 0 1.8
vss vss 0 0

* TERMINALS AT THE N1 LEVEL
va a 0 0.87
vb b 0 0.86

* CODE PINS
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

xdut a b code3 code2 code1 code0 vdd vss rtrim

.control
set num_threads=1
let high = 1.8
echo code resistance_ohm
let code = 0
while code < 16
  alter vc3 dc = high * floor(code / 8)
  alter vc2 dc = high * (floor(code / 4) - 2 * floor(code / 8))
  alter vc1 dc = high * (floor(code / 2) - 2 * floor(code / 4))
  alter vc0 dc = high * (code - 2 * floor(code / 2))
  op
  let r = 0.01 / (-i(va))
  echo $&code $&r
  destroy all
  let code = code + 1
end
.endc
.end
