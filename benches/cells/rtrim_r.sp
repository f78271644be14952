rtrim resistance at code 8 and the smallest step between adjacent codes
.csparam high={vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* TERMINALS AT THE N1 LEVEL
va a 0 0.75
vb b 0 0.74

* CODE PINS
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

xdut a b code3 code2 code1 code0 vdd vss rtrim

.control
set num_threads=1
let resistance = vector(16)
let code = 0
while code < 16
  alter vc3 dc = high * floor(code / 8)
  alter vc2 dc = high * (floor(code / 4) - 2 * floor(code / 8))
  alter vc1 dc = high * (floor(code / 2) - 2 * floor(code / 4))
  alter vc0 dc = high * (code - 2 * floor(code / 2))
  op
  let resistance[code] = 0.01 / (-i(va))
  destroy all
  let code = code + 1
end

* STEP RATIOS
let ratio = resistance[1, 15] / resistance[0, 14] - 1
let r8_ohm = resistance[8]
let step_min_pct = 100 * minimum(ratio)
let step_max_pct = 100 * maximum(ratio)
echo r8_ohm = $&r8_ohm
echo step_min_pct = $&step_min_pct
echo step_max_pct = $&step_max_pct
.endc
.end
