# censettle

censettle is a trimmed flip-around track-and-hold hard macro on SKY130 (sky130A) for a 10-bit, 10 MS/s converter. One sampling capacitor takes the input in track and is flipped around a two-stage Miller amplifier in hold, so the amplifier's offset cancels and the feedback factor is close to one. The amplifier is compensated by doublet decompression: the nulling resistor puts the left-half-plane zero between the dominant and the first non-dominant pole, so that the held output can settle to 0.1% sooner than with the classic two-pole sizing. The resistor is trimmed by a 4-bit code on pins. The macro runs from 1.7 to 1.9 V at -40 to 125 C.

The amplifier, the nulling resistor and the compensation capacitor are drawn (`layout/core.py`) and simulated from their extraction in every whole-circuit run; the sampler, the clock generator and the bias stay schematics with estimated wire loads. S1's n gate is bootstrapped, so its resistance stays flat over the input range at every corner. The tail and the second-stage load have bias lines of their own (`vbp5`, `vbp7`), so the output's steps do not move the tail current and the pair's operating point. The one row of the specification that is still missed, `model_agreement`, is listed under "Open items".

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
 ibias (10 uA) --> bias --> vbp5, vbp7 (ota), 1.3 pF on vcm
```

In track, S1 connects the bottom plate B to the input and S4 closes the amplifier around itself, so X sits at vcm plus the offset. S4 opens first, and S1 about 1 ns later. In hold, S3 flips B onto the output and the amplifier restores X, so the output equals the sampled input with the offset cancelled. The converter's switch is driven by `phi2e`, which falls before `phi2`, so the converter samples while the loop is still closed.

## Results

The figures below come from `signoff run signoff/censettle.toml` at 65db7c5. Every row is met except `model_agreement`, which is on the pending list. The amplifier, the nulling resistor and Cc are simulated from their extraction, and the sampler, the clock generator and the bias are schematics with estimated wire loads. signoff labels such a mixed run "schematic". Each full-scale step is read against its own hold, stretched with the clock paused. The noise row is taken at 125 C with each corner's process and supply, so ss_cold repeats ss_hot and ff_cold repeats ff_hot. The datasheet's results table (`doc/results.rst`, made by `make datasheet`) holds every figure of the run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Held error (hold_tt, hold) | 10 mV | 2.42 | 2.47 | 1.76 | 2.85 | 3.17 | `step`, code 8 |
| Settling margin, trimmed | 0 ns or more | 21.4 | 14.3 | 12.5 | 25.7 | 20.9 | `trim` |
| Held value less the step's final value, trimmed (own row) | 0.8 mV | +0.303 | +0.506 | +0.170 | +0.158 | +0.304 | `trim` |
| Trimmed code (frozen at 27 C, 1.8 V) | | 9 | 5 | 5 | 13 | 13 | `trim` |
| Gain over code 8 | 0 ns or more | 7.24 | 6.03 | 6.95 | 7.69 | 8.45 | `trim` |
| Hold phase margin, trimmed | 40 deg | 77.3 | 74.9 | 76.8 | 72.8 | 75.3 | `trim` |
| Track phase margin, trimmed | 40 deg | 58.8 | 56.4 | 59.3 | 55.6 | 55.5 | `trim` |
| Endpoint INL at the frozen code | 0.4 mV | 0.047 | 0.279 | 0.099 | 0.025 | 0.047 | `inl` |
| Output noise at 125 C, weighted | 150 uV | 137.0 | 127.6 | 127.6 | 147.4 | 147.4 | `noise`, code 8 |
| X's charge weight k at 125 C | | 1.276 | 1.254 | 1.254 | 1.302 | 1.302 | `noise` |
| Supply power | 2.7 mW | 2.631 | | | | | `step` |
| SFDR near Nyquist, model (row at ss_hot; stretch 70 dB) | 62 dB | | 82.5 | | | | `model` |
| SFDR near Nyquist, model, every corner (own row) | 62 dB | 82.3 | 82.5 | 79.6 | 82.6 | 86.6 | `model` |
| Model against transistors, 0.1% settling | 15% | 24.9 (missed) | | | | | `model` |
| Solver Rz and Cc against 18.2 kohm and 3.27 pF | 5% | 0.791 and 0.683 | | | | | `solver` |
| Solver sizing faster than two-pole, solver and ngspice | 1.01 | 1.21 and 1.21 | | | | | `solver` |
| Offset sigma, untrimmed (stretch) | 3 mV | 0.0035 | | | | | `offset`, 20 samples |
| M1 headroom in hold (own row) | 0.1 V | 0.370 | 0.279 | 0.494 | 0.422 | 0.206 | `op` |
| M5 headroom in hold (own row) | 0.2 V | 0.442 | 0.398 | 0.206 | 0.519 | 0.713 | `op` |
| DC gain in hold (own row) | 2000 | 3114 | 2559 | 3343 | 3519 | 2417 | `op` |
| M7 headroom at 1.3 V out (own row) | 0.2 V | 0.349 | 0.205 | 0.271 | 0.471 | 0.404 | `op` |
| Start-up margin (own row) | 0 ns or more | 100 | 100 | 100 | 100 | 100 | `startup` |
| Held value after a full-scale rise less a repeat, trimmed, not a row | | -0.186 | -0.788 | -0.107 | -0.109 | -0.188 | `trim` |
| Memory, not a row | | +0.184 | +0.556 | +0.178 | +0.101 | +0.112 | `step`, code 8 |

Every other row of the specification and every own row is met at every corner. Both planted circuit faults are caught in the same run: `inputs_swapped` fails `dc_gain`, and `bootstrap_well_on_vdd` (the bootstrap's p devices drawn in the n-well at vdd) fails `sfdr`.

`make settling` runs the same trim at the twelve crossings of 1.7 and 1.9 V and -40 and 125 C with each process, and at the four passive corners against the transistors. Every crossing settles inside the hold with 6.31 ns left at the least, and the held value is within 0.51 mV of the step's final value. Two crossings freeze a code that settles later than code 8, and one keeps 38.8 degrees of track phase margin (`doc/crossings.rst`, on the pending list). `make mismatch` puts ten dies at ss_hot through their own production trim, and every die meets the settling and INL rows (`doc/mismatch.rst`). The discussion of each result and the runs outside CI are in `doc/runs.rst`.

### Model against the transistors

The `model` bench fits the behavioural model's hold loop (two stages, Rz and Cc, the mirror's doublet and the tail node) to the transistors' loop gain at each corner, then steps both full scale at code 8 (`doc/model.rst`). Figures from `signoff run signoff/censettle.toml` at 65db7c5:

| Corner | Crossover error (%) | Phase margin error (deg) | Rising, model / transistors (ns) | Falling, model / transistors (ns) | Settling error (%) |
|---|---|---|---|---|---|
| tt | -0.49 | +0.24 | 22.55 / 30.04 | 20.78 / 22.27 | 24.9 |
| ss_hot | -0.59 | +0.24 | 35.70 / 39.61 | 28.69 / 35.65 | 19.5 |
| ss_cold | -0.40 | +0.43 | 38.49 / 40.54 | 28.19 / 28.38 | 5.1 |
| ff_cold | -0.47 | +0.23 | 28.27 / 28.24 | 14.00 / 15.27 | 8.4 |
| ff_hot | -0.40 | +0.07 | 32.28 / 33.41 | 14.97 / 15.54 | 3.6 |

The loop agrees within 0.6% in crossover and 0.5 degrees in phase margin at every corner. The `model_agreement` row (15% at tt) is missed: the transistors' rising step at code 8 overshoots by 14.3 mV at the end of the slew and comes back from above, and the model settles 7.5 ns sooner. It is on the pending list.

### Solver

On the published macromodel at a 1% band the solver returns 18.34 kohm and 3.248 pF (0.79% and 0.68% from the published 18.2 kohm and 3.27 pF), 1.211 times faster than the two-pole sizing in its own step response and in ngspice (`solver`). On the fitted amplifier at tt and 0.1% it returns 423 ohm and 7.20 pF (9.1 ns small signal) against the design's 528 ohm and 7.97 pF (30.6 ns). Stepped on transistors by `make twopole` (schematic cells, at a800d6d, before the bias lines were split), its own sizing of 414 ohm and 6.42 pF settled in 25.66 ns, against 28.74 ns for the design and 28.97 ns for the best two-pole sizing. The design does not sit at the decompressed optimum. It keeps Cc at 8 pF for the noise row, and `doc/model.rst` gives the comparison.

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
| `make settling` | The `trim` bench with the drawn cells extracted at the twelve crossings of 1.7 and 1.9 V, -40 and 125 C and the three processes, and at the four passive corners against the transistors (`benches/settling.toml`) |
| `make twopole` | The two-pole comparison at tt (`benches/crossings.toml`) |
| `make tolerance` | `step` and `inl` at tt, then again at reltol 1e-6, with the CPU time of a clock period |
| `make convergence` | `step` and `inl` at tt at 50 and 100 ps of maximum step, the benches' own 100 ps (`doc/convergence.rst`) |
| `make cells` | The block testbenches in `benches/cells/` at tt |
| `make crossings` | Every block bench and `step`, `inl`, `op` and `noise` at the crossings of the ranges, schematic (`doc/crossings.rst`) |
| `make plots` | The README's plot from the `make twopole` run; needs matplotlib |
| `make sine` | The transistor SFDR check at tt, ss_hot and ss_cold (`benches/crossings.toml`) |
| `make datasheet RUN=... COMMIT=...` | The datasheet's results table (`doc/results.rst`) and plots from one `signoff run` of the whole circuit, with `make sine` and `make mismatch` where given as `SINE=` and `MISMATCH=`; needs matplotlib |
| `make test` | The Python tests alone |

Python 3 with numpy and scipy runs the scripts, gdstk draws the layout, and pytest runs the tests. `.ci/run` installs them from PyPI. The machine also needs ngspice, Magic, netgen and KLayout, which `signoff` calls.

## Blocks

| Cell | Contents |
|---|---|
| `ota` | `pfet_01v8_lvt` input pair (1200/0.8 each), `nfet_01v8_lvt` mirror over 0.75 kohm of `res_high_po`, tail of 407 uA on `vbp5`, `nfet_01v8` second stage (422.4/0.8) of 907 uA with 57 ohm of source degeneration and its load on `vbp7`, 4.9 pF of MIM on vout |
| `rtrim` | Nulling resistor of 22 identical `res_high_po` units in binary branches beside a fixed branch, switched by transmission gates, with its own code inverters; R = 8 Ru / (29 - code), 527 ohm at code 8 at tt with the 4.48 um unit (`doc/trim.rst`) |
| `ccomp` | Compensation capacitor, 8 pF of `cap_mim_m3_1` in five plates |
| `sampler` | Cs of 5.5 pF (`cap_mim_m3_1`, five plates), S1 (200/50 um) and S3 as transmission gates of `nfet_01v8_lvt` and `pfet_01v8`, S1's n gate bootstrapped from 2 pF of MIM charged to vdd in hold, S4 |
| `clkgen` | Two-phase non-overlapping clock with the early phases `phi1e` and `phi2e`, complements and drivers, with estimated wiring on its inner nets |
| `bias` | NMOS reference diode for the 10 uA input and ten sinks, each over 20 kohm of `res_high_po`, PMOS diodes of 20 uA for the tail line `vbp5` and 80 uA for the load line `vbp7`, 10.4 pF of MIM on `vbp7`, half to vdd and half to vss, 1.3 pF of MIM on `vcm` |

The top level is `netlist/censettle.sp`, with the estimated wire loads between cells in `netlist/wires.sp`. The testbenches drive the macro through the fixture in `benches/fixture.sp`: supply, bias current and `vcm` through their source resistances, the input through 100 ohm with 1 ns edges, the clock through 100 ohm with 0.2 ns edges, and the converter's load as a transmission gate into 1 pF of MIM. Every whole-circuit testbench starts from a supply ramp.

## Layout

`layout/core.py` draws the three core cells with gdstk; the GDS is build output. The input pair is four rows of 40 fingers in ABBA and BAAB order with end dummies, so both centroids sit on the middle of the array; the mirror is a symmetric row of ten units a side with dummies; every resistor is a row of identical units in one direction with end dummies; the MIM plates of the load and of Cc sit on their own metal-3 sheets. M7's gate bar is contacted on its vdd side, and its vout columns are 1.2 um wide with sparse contact pads and a thin metal-1 line, so that each output step couples only 24 fF into `vbp7`. Each cell has its own configuration of kind analog (`signoff/ota.toml`, `rtrim.toml`, `ccomp.toml`) with zero DRC errors in Magic and KLayout, an LVS match in netgen and one row on that cell alone. The whole-circuit configuration simulates their extractions; the amplifier's has one device a finger and ran three times slower, so `layout/merge.py` merges parallel fingers back into multi-finger devices and keeps every extracted capacitor. The whole-circuit configuration and `signoff/ota.toml` simulate that merged netlist, which signoff checks against the schematic and against Magic's capacitance; LVS and DRC run on the GDS itself.

![Core cells](doc/layout.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.7 to 1.9 V |
| `vin` | input | Signal, 0.5 to 1.3 V |
| `vcm` | input | Amplifier reference, 0.6 V through a 1 kohm source |
| `ibias` | input | 10 uA into the pin |
| `clk` | input | 10 MHz; high selects track |
| `code3` to `code0` | input | Trim code, 1.8 V logic; 8 is the mid code |
| `vout` | output | Held output |
| `phi2e`, `phi2eb` | output | Early hold phase and its complement, for the converter's switch |

## Testbenches

| Bench | What it prints |
|---|---|
| `step` | Held error over a level sequence with full-scale steps up and down, settling, extrema and the error at the read of each step against its own stretched hold at code 8, power over three clock periods, the memory of a full-scale move against a small one (`memory_mv`) and against a repeat at the same level (`repeat_memory_up_mv`, `repeat_memory_down_mv`) |
| `trim` | The production trim at 27 C and 1.8 V with the corner's process and passives, then the corner at that frozen code and at code 8, each step read against its own hold stretched with the clock paused, and the hold and track loop gains by Tian's method |
| `inl` | The same production trim, then endpoint-fit INL over 17 levels from 0.5 to 1.3 V at the frozen code after a lead sample at 0.45 V, read when `phi2e` falls |
| `noise` | X's charge weight k from a held vcm move, then track (v(b) - k v(x)) and hold `.noise` of every source, integrated from 1 kHz to 10 GHz and added in power, with a term per device and per stage. ngspice has no periodic noise analysis, so this is an estimate (`doc/noise.rst`) |
| `op` | Hold operating point and open-loop DC gain at 0.9 and 1.3 V out: headroom of M1, M2, M5 and M7 |
| `startup` | Both bias lines and the held output from the supply ramp, read at every period, against the first held value that any row reads |
| `offset` | Held offset at 0.9 V and the amplifier's offset at X, one mismatch sample a run |
| `model` | The model's parameters from its own block runs at the corner (hold loop at 0.5, 0.9 and 1.3 V, S1's resistance and the sampler's capacitance against level, S1's kick as track turns to hold), its poles, zero and gain, its 0.1% settling against its own transistor steps at code 8, its SFDR near Nyquist and the solver's sizings of the same amplifier |
| `solver` | The solver's Rz and Cc on the published macromodel at a 1% band, and the speed-up over the two-pole sizing from the solver's step response and from an ngspice transient of the macromodel |
| `twopole` (outside CI) | The same amplifier with its zero on the output pole for a sweep of Cc, and the solver's sizing, stepped on transistors at tt |
| `sine` (outside CI) | SFDR of 64 held samples of a near-Nyquist sine at the production code, with the model's SFDR for the same record, at tt, ss_hot and ss_cold |

## Open items

`signoff/pending` lists every row that is not met and every check that cannot run:

- `model_agreement` at tt, 24.9% against 15% (`doc/model.rst`).
- At the crossing of ss, 1.9 V and 125 C the frozen code 5 settles 6.56 ns later than code 8, and at ss, 1.7 V and -40 C with low passives code 13 settles 3.78 ns later than code 8 and its track loop keeps 38.8 degrees (`make settling`, `doc/crossings.rst`).
- The noise bench at the crossing of ff, high passives and -40 C, where ngspice returns a NaN noise term (`doc/crossings.rst`).
- `device_stress`: at 1.9 V some sampler devices see more than the supply. Internal nodes of the bottom-plate release logic overshoot vdd at phi1 edges, and one floats below vss through the hold (`cells/sampler.sp`). No bench bounds the voltage across devices against the 1.95 V of censettle architecture, Ports.
- `pin_limits` and `vcm_source_range`: the datasheet states no absolute maximum of `vin` and no power-up order, and gives `vcm` only the 1 kohm source of the testbenches, where the same section asks for at least 0 to 1 kohm.

These are known and not rows:

- The code-8 step at tt overshoots by 14.3 mV at the end of the slew and comes back from above. The trim freezes code 9 at tt.
- At ss_hot the held value after a full-scale rise is 0.79 mV below that of a repeat at 1.3 V at the frozen code, and a full-scale fall is remembered by 0.56 mV at code 8. The model has no state for it.
- Mismatch of settling and INL is run at ss_hot only (`make mismatch`, `doc/mismatch.rst`).
- `make sine`, `make twopole` and `make crossings` have not been run since the bias lines were split.

The design failures met so far are in `doc/failures.rst`, the datasheet is `doc/datasheet.rst`, and the review of the plan and of the circuits, with the test that covers each finding, is in `doc/design_review.rst`.
