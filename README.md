# censettle

censettle is a trimmed flip-around track-and-hold hard macro on SKY130 (sky130A) for a 10-bit, 10 MS/s converter. One sampling capacitor takes the input in track and is flipped around a two-stage Miller amplifier in hold, so the amplifier's offset cancels and the feedback factor is close to one. The amplifier is compensated by doublet decompression: the nulling resistor puts the left-half-plane zero between the dominant and the first non-dominant pole, so that the held output can settle to 0.1% sooner than with the classic two-pole sizing. The resistor is trimmed by a 4-bit code on pins. The macro runs from 1.7 to 1.9 V at -40 to 125 C.

The amplifier, the nulling resistor and the compensation capacitor are drawn (`layout/core.py`) and simulated from their extraction in every whole-circuit run; the sampler, the clock generator and the bias stay schematics with estimated wire loads. Rows of the specification that are still missed are listed under "Open items".

```
             phi1 (S1)              phi1e (S4)
 vin ---o/o---+--- B ===Cs=== X ---+---o/o---+
              |                    |         |
              +---o/o--------------|---------+--- vout ---o/o--- converter (1 pF)
                 phi2 (S3)         |         |           phi2e
                                   +--[- ]   |
                            vcm -------[+ ota]+
                                       n1 |  |
                                          +--Rz(code)--Cc--+ vout
 clk --> clkgen --> phi1 phi1e phi2 phi2e (and complements)
 ibias (10 uA) --> bias --> vbp (ota), 5.1 pF on vcm
```

In track, S1 connects the bottom plate B to the input and S4 closes the amplifier around itself, so X sits at vcm plus the offset. S4 opens first, and S1 about 1 ns later. In hold, S3 flips B onto the output and the amplifier restores X, so the output equals the sampled input with the offset cancelled. The converter's switch is driven by `phi2e`, which falls before `phi2`, so the converter samples while the loop is still closed.

## Results

All figures below come from one `signoff run signoff/censettle.toml` of 6e04027 on 8 cores (run /tmp/me_full2, 1147 s for the rows and 179 s for the faults); later commits change only the documents and the pending list, and the clean-clone `.ci/run` named under "Recorded runs" repeats the run. In that run the amplifier, the nulling resistor and Cc are simulated from their extraction (Magic, capacitance only, the amplifier's fingers merged by `layout/merge.py`), while the sampler, the clock generator and the bias are schematics with estimated wire loads; signoff labels such a mixed run "schematic". The noise row is taken at 125 C with each corner's process and supply, so ss_cold repeats ss_hot and ff_cold repeats ff_hot. The datasheet, `doc/datasheet.rst`, has the plots.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Held error (hold_tt, hold) | 10 mV | 3.61 | 3.09 | 2.58 | 3.97 | 4.84 | `step`, code 8 |
| Settling margin, trimmed | 0 ns or more | 17.3 | 6.33 | 8.65 | 22.1 | 10.1 | `trim` |
| Trimmed code (frozen at 27 C, 1.8 V) | | 8 | 5 | 5 | 12 | 12 | `trim` |
| Gain over code 8 | 0 ns or more | 0 | 3.10 | 7.55 | 8.61 | 3.03 | `trim` |
| Hold phase margin, trimmed | 40 deg | 78.5 | 76.2 | 80.1 | 78.6 | 76.7 | `trim` |
| Track phase margin, trimmed | 40 deg | 59.5 | 56.9 | 59.7 | 55.7 | 56.8 | `trim` |
| Endpoint INL at the frozen code | 0.4 mV | 0.174 | 0.351 | 0.122 | 0.085 | 0.218 | `inl` |
| Output noise at 125 C | 150 uV | 133.9 | 127.9 | 127.9 | 141.5 | 141.5 | `noise`, code 8 |
| Supply power | 2.7 mW | 2.693 | | | | | `step` |
| SFDR near Nyquist (model; stretch 70 dB) | 62 dB | | 63.7 | | | | `model` |
| Model against transistors, 0.1% settling | 15% | **16.8** | | | | | `model` |
| Solver Rz and Cc against 18.2 kohm and 3.27 pF | 5% | 0.791 and 0.682 | | | | | `solver` |
| Solver sizing faster than two-pole, solver and ngspice | 1.01 | 1.21 and 1.21 | | | | | `solver` |
| Offset sigma, untrimmed (stretch) | 3 mV | 0.0118 | | | | | `offset`, 20 samples |
| M1 headroom in hold (own row) | 0.1 V | 0.370 | 0.277 | 0.494 | 0.421 | 0.204 | `op` |
| M5 headroom in hold (own row) | 0.2 V | 0.443 | 0.399 | 0.208 | 0.520 | 0.713 | `op` |
| DC gain in hold (own row) | 2000 | 3102 | 2543 | 3336 | 3508 | 2394 | `op` |
| M7 headroom at 1.3 V out (own row) | 0.2 V | 0.349 | 0.204 | 0.271 | 0.470 | 0.403 | `op` |
| Start-up margin (own row) | 0 ns or more | 0 | 0 | 0 | 100 | 0 | `startup` |

Every row of the specification is met except `model_agreement` (in bold, listed in `signoff/pending` with its three attempts) and the stretch SFDR row, which gates nothing. The settling row reads the time left in the hold window after the last exit from the 0.8 mV band; the held value and the band's reference are read 0.3 ns before `phi2e` falls. The start-up row is the time between the first period at which vbp (within 1 mV) and the held output (within 0.1 mV) stay at their operating point and the first held value that any row reads, at 500 ns; with six MIM plates on vbp that period is the one of the first read at four corners, so the row is met with no period to spare. The power at tt is 7 uW inside its limit. Both planted circuit faults are caught in the same run: `inputs_swapped` fails `dc_gain`, and `s1_pmos_narrow` fails `sfdr`.

### Decompressed response

At tt and code 8 the full-scale rising step has its first two extrema after the slew at +0.91 and -0.74 mV, around the 0.8 mV bounds, and settles in 20.58 ns; the falling step comes down without ringing and settles in 27.39 ns (`step`, same run). The sizing followed the practical procedure of the thesis's "Discussion" section on the transistor step, with Cc held at 8 pF by the noise row: M7 raised to 907 uA against a 407 uA tail so that the output stage carries the rising slew with M6 still on, Rz lowered to 0.775 of its earlier value (the trim unit from 5.78 to 4.48 um) until the first extremum reached the upper bound, and six MIM plates on vbp so that the line's recovery leaves no hump outside the band. M6 was then widened from 384 to 422.4 um to hold the DC gain at ff, 1.7 V and 125 C, which moved the extrema from +0.77 and -0.41 mV to the figures above (`doc/failures.rst`, "Decompressed response not at the bounds"). The trim freezes the mid code at tt. Before, the rising step at code 8 rang to +4.32 and -5.94 mV and the worst step settled in 31.79 ns.

### Model against the transistors

The `model` bench runs at code 8 and compares its 0.1% settling with its own transistor steps at the same corner. Each hold in the model starts from the open loop: between phi1e falling (S4 opens) and phi2 rising (S3 closes), S1 turns off and its channel charge pulls the bottom plate down by 140 to 420 mV and X, through Cs, by about two thirds of that. A block run of the macro from its track operating point (`benches/model/kick.sp`) gives that move and the gap, and the model integrates its amplifier open loop across the gap before the charge sharing at S3. The rows read the bench at tt and ss_hot in the CI run of 6a8056b; the other corners come from a separate run of the same bench on the same design (`signoff sim signoff/censettle.toml model --corner ss_cold,ff_cold,ff_hot`, run /tmp/me_model7, core extracted).

| Corner | Rising, model (ns) | Rising, transistors (ns) | Falling, model (ns) | Falling, transistors (ns) | Error (%) | DC gain | Dominant pole (kHz) | Output pole pair (MHz) | Zero (MHz) | Model crossover (MHz) | Gap at 0.9 V (ns) | SFDR (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 24.04 | 20.59 | 27.10 | 27.31 | 16.8 | 3102 | 19.9 | 120 | 52.0 | 52.5 | 3.14 | 62.6 |
| ss_hot | 40.86 | 39.76 | 35.95 | 37.04 | 2.9 | 2552 | 18.7 | 94.2 | 37.2 | 44.8 | 4.14 | 63.7 |
| ss_cold | 40.65 | 43.36 | 33.35 | 34.16 | 6.3 | 3336 | 18.7 | 104 | 35.7 | 84.7 | 3.61 | 44.1 |
| ff_cold | 30.46 | 32.42 | 19.91 | 18.91 | 6.0 | 3508 | 23.8 | 150 | 72.0 | 66.1 | 2.46 | 64.1 |
| ff_hot | 35.63 | 38.63 | 22.68 | 19.69 | 15.2 | 2393 | 25.7 | 131 | 69.2 | 42.1 | 2.95 | 75.3 |

The row compares at tt only, where the model misses by 16.8%. The transistors' rising step at code 8 sits on the decompressed optimum, with its first two extrema (+0.91 and -0.74 mV) around the band's edges, so a fraction of a millivolt decides its settling time; the model follows the waveform to within about 1 mV but dips to -1.35 mV at 22 ns where the transistors read -0.15 mV, and leaves the band at 24 ns by 0.015 mV. Before the open loop entered the model, the error at tt was 19.8% on the earlier sizing, and 14.4% after. The attempts and the analysis are in `doc/failures.rst` ("Model agreement lost with the wider S1, then at the decompressed sizing"). The model's hold loop has no mirror pole and no tail node, and its crossover is higher than the transistors' (40.95 MHz in the `trim` bench at tt, at the trimmed code).

### Solver

On the published macromodel at a 1% band the solver returns 18.34 kohm and 3.248 pF (0.79% and 0.68% from the published 18.2 kohm and 3.27 pF), which settle into the 1% band in 91.14 ns against 110.3 ns for the two-pole values, 1.211 times faster in the solver's own step response and in an ngspice transient of the macromodel alike (`solver`). On the design's own hold loop at tt and 0.1% (the `model` bench's parameters in the CI run) it returns 454 ohm and 5.18 pF (7.8 ns small signal), with the two-pole optimum at 391 ohm and 5.94 pF (10.1 ns), against the design's 529 ohm and 7.97 pF at code 8 (35.8 ns small signal). The design keeps 8 pF because the first stage's noise in hold scales as kT/(beta Cc) and the noise row has 8.5 uV left; on transistors the large-signal step, not the small-signal loop, decides the settling.

The two-pole comparison on transistors (`make twopole`, tt, schematic, run /tmp/me_twopole7 on 6e04027) puts the zero on the output pole for Cc from 4 to 10 pF. The fastest two-pole sizing, 7 pF with 346 ohm, settles in 28.09 ns with +45.3 and -0.47 mV after the slew; the product at code 8 settles in 29.07 ns and the solver's sizing (459 ohm, 4.86 pF) in 28.05 ns with +112 mV. On the schematic the product is no faster than the best two-pole sizing (0.967 times); its decompressed shape shows on the extracted core, where the worst step settles in 27.39 ns.

## Recorded runs

- Transistor SFDR check (`make sine`, schematic, 64 held samples of a 31-cycle sine at the production code, the model's SFDR of the same record beside it). On 6e04027 with the 1600/600 um S1 (run /tmp/me_sine8): 62.31 dB on transistors against 62.63 dB in the model at tt (code 6), and 62.63 against 63.51 dB at ss_hot (code 2). With the 400/1600 um S1 (runs `/tmp/twosine_sine`, before the slow-corner amplifier) it gave 53.0 and 55.7 dB against 53.1 and 56.0 dB, and with a 2400/600 um S1 (`/tmp/sfdr_sine1`) 67.9 and 64.4 dB.
- Convergence (`make convergence`, tt, on 6e04027, run /tmp/me_conv8): `step` (core extracted) and `inl` (its code-8 deck, schematic) run once through signoff at their own 100 ps maximum step, then again at 50 and 100 ps. At 50 ps the rising step's settling moved by 0.03 ns (of a 24.7 ns margin), its first extremum by 0.019 mV, the falling step and the held error by nothing, and INL by 0.00003 mV, every figure by far less than a tenth of its margin; a clock period took 7.1 s of CPU in `step` at 50 ps against 4.9 s. An earlier run on an earlier design compared 100 ps with 20 ps: the settling margin moved by 0.01 ns, the first extremum by 0.0012 mV and INL by 0.0003 mV. Both benches, and the trim through `step`'s deck, run at 100 ps.
- Crossings (the benches and crossings of `make crossings`, schematic, run /tmp/me_cross8 on 6e04027, 5 cores): every block bench and `step`, `inl`, `op` and `noise` at the six crossings; figures and findings in `doc/crossings.rst`. The DC gain at ff, 1.7 V and 125 C is 2009, 9 V/V over the row's 2000; it was 1926 with M6 at 384 um.
- Bench wall times in the CI run of 6a8056b below (each corner's run folder, first file to last, with all corners side by side on 8 cores): `inl` 474 to 675 s a corner, `trim` 353 to 645 s, `model` 233 to 295 s, `step` 163 to 206 s, `startup` 90 to 101 s, `offset` 30 to 48 s a sample (20 samples), `noise` 9 to 13 s, `solver` 6 s and `op` 3 to 4 s. The faults took 181 s.
- CI: `.ci/run` in a clean clone with an empty HOME, beside `../shared` (tests, layout and extraction, then `signoff run` on the four configurations). The run of 6a8056b, the design of the figures above, was green in 1508 s on 8 cores, against the 30 minutes aimed at: censettle ended SIGNOFF OPEN (19 of 20 rows, `model_agreement` at 16.76% on the pending list, both faults caught, 1212 s for the rows and 181 s for the faults), ota, rtrim and ccomp SIGNOFF PASS. Its figures equal those of /tmp/me_full2. A second clean-clone run on c492e56, after documents only had changed, was green in 1490 s with the same verdicts. A third, on c9df247 after the model's integration loops were merged into one (figures unchanged, model_agreement again 16.76%), was green in 1456 s. It prints its wall time at its end. In a clone with nothing beside it, the lock check reads N/A ("there is no ../shared/lock"); only that check was run there.

## Use

Two commands set the project up and run it. The main job builds the core's layout and simulates the whole track-and-hold at typical, one bench after another:

    make typical

The test command runs the project's tests and then `signoff run` on every configuration in `signoff/`, as CI does:

    make check

`signoff` is a tool this project needs; it is installed on the build machine and is not part of the repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which CI prints.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws `ota`, `rtrim` and `ccomp` into `build/gds/`, extracts the amplifier and merges its fingers (`layout/merge.py`) |
| `make stimulus` | Writes the clock and input waveforms and their sample schedules in `benches/stimulus/` |
| `make gmid` | gm/ID tables of the core devices, swept in ngspice, in `build/gmid/` |
| `make twopole` | The two-pole comparison at tt (`benches/crossings.toml`) |
| `make tolerance` | `step` and `inl` at tt, then again at reltol 1e-6, with the CPU time of a clock period |
| `make convergence` | `step` and `inl` at tt at 50 and 100 ps of maximum step against 20 ps |
| `make cells` | The block testbenches in `benches/cells/` at tt |
| `make crossings` | Every block bench and `step`, `inl`, `op` and `noise` at the crossings of the ranges, schematic (`doc/crossings.rst`) |
| `make plots` | The README's plot from the `make twopole` run; needs matplotlib |
| `make sine` | The transistor SFDR check at tt and ss_hot (`benches/crossings.toml`) |
| `make datasheet` | The datasheet's plots from the last `signoff run` of the whole circuit; needs matplotlib |
| `make test` | The Python tests alone |

Python 3 with numpy and scipy runs the scripts, gdstk draws the layout, and pytest runs the tests. `.ci/run` installs them from PyPI. The machine also needs ngspice, Magic, netgen and KLayout, which `signoff` calls.

## Blocks

| Cell | Contents |
|---|---|
| `ota` | `pfet_01v8_lvt` input pair (1200/0.8 each), `nfet_01v8_lvt` mirror over 0.75 kohm of `res_high_po`, tail of 407 uA, `nfet_01v8` second stage (422.4/0.8) of 907 uA with 57 ohm of source degeneration, 4.9 pF of MIM on vout |
| `rtrim` | Nulling resistor of 22 identical `res_high_po` units in binary branches beside a fixed branch, switched by transmission gates, with its own code inverters; R = 8 Ru / (29 - code), 527 ohm at code 8 at tt with the 4.48 um unit (`doc/trim.rst`) |
| `ccomp` | Compensation capacitor, 8 pF of `cap_mim_m3_1` in five plates |
| `sampler` | Cs of 4 pF (`cap_mim_m3_1`), S1 (1600/600 um) and S3 as transmission gates of `nfet_01v8_lvt` and `pfet_01v8`, S4 |
| `clkgen` | Two-phase non-overlapping clock with the early phases `phi1e` and `phi2e`, complements and drivers |
| `bias` | NMOS reference diode for the 10 uA input, a 100 uA PMOS diode for `vbp` with 7.7 pF of MIM to vdd, 1.3 pF of MIM on `vcm` |

The top level is `netlist/censettle.sp`, with the estimated wire loads between cells in `netlist/wires.sp`. The testbenches drive the macro through the fixture in `benches/fixture.sp`: supply, bias current and `vcm` through their source resistances, the input through 100 ohm with 1 ns edges, the clock through 100 ohm with 0.2 ns edges, and the converter's load as a transmission gate into 1 pF of MIM. Every whole-circuit testbench starts from a supply ramp.

## Layout

`layout/core.py` draws the three core cells with gdstk; the GDS is build output. The input pair is four rows of 40 fingers in ABBA and BAAB order with end dummies, so both centroids sit on the middle of the array; the mirror is a symmetric row of ten units a side with dummies; every resistor is a row of identical units in one direction with end dummies; the MIM plates of the load and of Cc sit on their own metal-3 sheets. Each cell has its own configuration of kind analog (`signoff/ota.toml`, `rtrim.toml`, `ccomp.toml`) with zero DRC errors in Magic and KLayout, an LVS match in netgen and one row on that cell alone. The whole-circuit configuration simulates their extractions; the amplifier's has one device a finger and ran three times slower, so `layout/merge.py` merges parallel fingers back into multi-finger devices and keeps every extracted capacitor. The whole-circuit configuration and `signoff/ota.toml` simulate that merged netlist, which signoff checks against the schematic and against Magic's capacitance; LVS and DRC run on the GDS itself.

![Core cells](doc/layout.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.7 to 1.9 V |
| `vin` | input | Signal, 0.5 to 1.3 V |
| `vcm` | input | Amplifier reference, 0.6 V |
| `ibias` | input | 10 uA into the pin |
| `clk` | input | 10 MHz; high selects track |
| `code3` to `code0` | input | Trim code, 1.8 V logic; 8 is the mid code |
| `vout` | output | Held output |
| `phi2e`, `phi2eb` | output | Early hold phase and its complement, for the converter's switch |

## Testbenches

| Bench | What it prints |
|---|---|
| `step` | Held error over a level sequence with full-scale steps up and down, settling and extrema at code 8, power over three clock periods |
| `trim` | The production trim at 27 C and 1.8 V with the corner's process and passives, then the corner at that frozen code and at code 8, and the hold and track loop gains by Tian's method |
| `inl` | The same production trim, then endpoint-fit INL over 17 levels from 0.5 to 1.3 V at the frozen code, read when `phi2e` falls |
| `noise` | Track and hold `.noise` of every source, integrated from 1 kHz to 10 GHz and added in power, with a term per device and per stage. ngspice has no periodic noise analysis, so this is an estimate (`doc/noise.rst`) |
| `op` | Hold operating point and open-loop DC gain at 0.9 and 1.3 V out: headroom of M1, M2, M5 and M7 |
| `startup` | vbp and the held output from the supply ramp, read at every period, against the first held value that any row reads |
| `offset` | Held offset at 0.9 V and the amplifier's offset at X, one mismatch sample a run |
| `model` | The model's parameters from its own block runs at the corner (hold loop at 0.5, 0.9 and 1.3 V, S1's resistance and the sampler's capacitance against level, S1's kick as track turns to hold), its poles, zero and gain, its 0.1% settling against its own transistor steps at code 8, its SFDR near Nyquist and the solver's sizings of the same amplifier |
| `solver` | The solver's Rz and Cc on the published macromodel at a 1% band, and the speed-up over the two-pole sizing from the solver's step response and from an ngspice transient of the macromodel |
| `twopole` (outside CI) | The same amplifier with its zero on the output pole for a sweep of Cc, and the solver's sizing, stepped on transistors at tt |
| `sine` (outside CI) | SFDR of 64 held samples of a near-Nyquist sine at the production code, with the model's SFDR for the same record |

## Open items

`signoff/pending` lists every row that is not met and every part not built yet. It holds one row, `model_agreement`: 16.8% at tt against 15% on the decompressed sizing, with the analysis and three attempts in `doc/failures.rst`. The stretch SFDR row is printed as missed and gates nothing. The design failures met so far are in `doc/failures.rst`, and the review of the plan and of the first circuit, with the test that covers each finding, is in `doc/design_review.rst`.
