rtrim resistance and step ratio at every code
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

* RESISTANCE BY CODE
let code = 0
while code < 16
  let r_ohm = resistance[code]
  echo r{$&code}_ohm = $&r_ohm
  let code = code + 1
end

* STEP RATIOS
* step N is the rise from code N-1 to code N, in percent
let code = 1
while code < 16
  let step_pct = 100 * (resistance[code] / resistance[code - 1] - 1)
  echo step{$&code}_pct = $&step_pct
  let code = code + 1
end
let ratio = resistance[1, 15] / resistance[0, 14] - 1
let step_min_pct = 100 * minimum(ratio)
let step_max_pct = 100 * maximum(ratio)
let r0_rel = resistance[0] / resistance[8]
let r15_rel = resistance[15] / resistance[8]
echo step_min_pct = $&step_min_pct
echo step_max_pct = $&step_max_pct
echo r0_rel = $&r0_rel
echo r15_rel = $&r15_rel
.endc
.end
