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

All figures below come from one `signoff run signoff/censettle.toml` on 8 cores (1328 s, 2026-12-25). In that run the amplifier, the nulling resistor and Cc are simulated from their extraction (Magic, capacitance only, the amplifier's fingers merged by `layout/merge.py`), while the sampler, the clock generator and the bias are schematics with estimated wire loads; signoff labels such a mixed run "schematic". The noise row is taken at 125 C with each corner's process and supply, so ss_cold repeats ss_hot and ff_cold repeats ff_hot.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Held error (hold_tt, hold) | 10 mV | 3.72 | 2.96 | 2.41 | 4.01 | 5.13 | `step`, code 8 |
| Settling margin, trimmed | 0 ns or more | 17.02 | 1.07 | 5.76 | 17.79 | 13.27 | `trim` |
| Trimmed code (frozen at 27 C, 1.8 V) | | 8 | 4 | 4 | 12 | 12 | `trim` |
| Gain over code 8 | 0 ns or more | 0 | code 8 never settles | code 8 never settles | 8.70 | 11.86 | `trim` |
| Hold phase margin, trimmed | 40 deg | 82.5 | 81.1 | 80.4 | 73.8 | 81.3 | `trim` |
| Track phase margin, trimmed | 40 deg | 59.0 | 60.1 | 59.8 | 48.2 | 55.5 | `trim` |
| Endpoint INL at the frozen code | 0.4 mV | 0.267 | **0.655** | 0.200 | 0.102 | 0.280 | `inl` |
| Output noise at 125 C | 150 uV | 133.0 | 127.5 | 127.5 | 139.8 | 139.8 | `noise`, code 8 |
| Supply power | 2.7 mW | 2.47 | | | | | `step` |
| Offset sigma, untrimmed (stretch) | 3 mV | 0.0094 | | | | | `offset`, 20 samples |
| M1 headroom in hold (own row) | 0.1 V | 0.378 | 0.287 | 0.503 | 0.428 | 0.213 | `op` |
| M5 headroom in hold (own row) | 0.2 V | 0.440 | 0.395 | 0.205 | 0.517 | 0.709 | `op` |
| DC gain in hold (own row) | 2000 | 3201 | 2657 | 3445 | 3599 | 2506 | `op` |
| M7 headroom at 1.3 V out (own row) | 0.2 V | 0.345 | **0.1991** | 0.267 | 0.467 | 0.398 | `op` |
| Start-up margin (own row) | 0 ns or more | 0 | 100 | 100 | 100 | 0 | `startup` |

Misses are in bold; both are in `signoff/pending` with their analysis in `doc/failures.rst`. The settling row reads the time left in the hold window after the last exit from the 0.8 mV band; the held value and the band's reference are read 0.3 ns before `phi2e` falls. The start-up row is the time between the first period at which vbp (within 1 mV) and the held output (within 0.1 mV) stay at their operating point and the first held value that any row reads, at 500 ns; a 0 means they arrive exactly at that read.

More figures at tt (same run unless named):

- Trim: code 8 settles in 29.2 ns, code 7 in 40.9 ns and code 9 in 31.2 ns. After the slew, code 8 undershoots to -1.7 and -6.9 mV before it settles; the first two extrema do not sit on the 0.8 mV bounds at any code tried, so the decompressed response of the specification is not shown yet (`signoff/pending`, `decompression`). Cc of 7 and 9 pF, tried at codes 8 and 10 of the earlier law, settled in 38.5 to 43.0 ns against 28.4 ns for 8 pF at code 8 (trim-sequence step runs at tt, schematic amplifier).
- Hold loop: 48.3 MHz crossover and 82.5 degrees at the trimmed code; track loop 65.4 MHz and 59.0 degrees.
- Noise terms at tt and 125 C, from the `noise` bench with the amplifier extracted: in `doc/noise.rst` against the budget by stage (129.1 uV in that run, before the trim unit was lengthened; 133.0 uV here).
- Operating point (`op`): n1 0.748 V, tail 1.206 V, supply 1.31 mA in hold.
- Layout (`signoff run` on each cell's configuration): `ota` 115.0 by 147.1 um, `rtrim` 1822 um2, `ccomp` 148.0 by 28.3 um, each with zero DRC errors in Magic and KLayout and an LVS match; the amplifier's DC gain on its extraction is 2544 at ss_hot and 3553 at ff_cold (`ota_dc`), Cc is 7.05 to 8.94 pF and code 8 of the trim resistor 531 to 786 ohm over the cells' corners.

## Recorded runs

- Convergence (`make convergence`, tt, amplifier extracted): `step` and `inl` rerun at a 50 and a 100 ps maximum step against 20 ps. At 100 ps the settling margin moved by 0.01 ns (of 17 ns), the first extremum by 0.0012 mV and INL by 0.0003 mV (of a 0.13 mV margin), every figure by far less than a tenth of its margin, and a clock period took 5.5 s of CPU in `step` against 14.0 s. Both benches, and the trim through `step`'s deck, now run at 100 ps.
- Crossings (`make crossings`, schematic): every block bench and `step`, `inl`, `op` and `noise` at the six crossings in 472 s on 8 cores; figures and findings in `doc/crossings.rst`.
- Bench times in the sign-off run above, wall clock with eight runs sharing the cores: `step` about 250 s a corner, `trim` 390 s at tt and 670 to 800 s elsewhere, `inl` 560 to 790 s (both search the production code first), `startup` 80 s, `offset` about 40 s a sample (20 samples), `noise` 11 s, `op` 3 s. The whole run took 1328 s, against 2175 s at a 20 ps step.
- CI: `.ci/run` in a clean clone with an empty HOME (tests, layout and extraction, then `signoff run` on the four configurations) took 1265 s on 8 cores, against the 30 minutes aimed at; it prints its wall time at its end. censettle ended SIGNOFF OPEN (every failure on the pending list), ota, rtrim and ccomp SIGNOFF PASS.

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
| `make test` | The Python tests alone |

Python 3 with numpy and scipy runs the scripts, gdstk draws the layout, and pytest runs the tests. `.ci/run` installs them from PyPI. The machine also needs ngspice, Magic, netgen and KLayout, which `signoff` calls.

## Blocks

| Cell | Contents |
|---|---|
| `ota` | `pfet_01v8_lvt` input pair (1200/0.8 each), `nfet_01v8_lvt` mirror over 0.75 kohm of `res_high_po`, tail of 400 uA, `nfet_01v8` second stage of 800 uA with 57 ohm of source degeneration, 4.9 pF of MIM on vout |
| `rtrim` | Nulling resistor of 22 identical `res_high_po` units in binary branches beside a fixed branch, switched by transmission gates, with its own code inverters; R = 8 Ru / (29 - code), 641 ohm at code 8 at tt (`doc/trim.rst`) |
| `ccomp` | Compensation capacitor, 8 pF of `cap_mim_m3_1` in five plates |
| `sampler` | Cs of 4 pF (`cap_mim_m3_1`), S1 and S3 as transmission gates of `nfet_01v8_lvt` and `pfet_01v8`, S4 |
| `clkgen` | Two-phase non-overlapping clock with the early phases `phi1e` and `phi2e`, complements and drivers |
| `bias` | NMOS reference diode for the 10 uA input, a 100 uA PMOS diode for `vbp` with 5.1 pF of MIM to vdd, 5.1 pF of MIM on `vcm` |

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

## Open items

`signoff/pending` lists every row that is not met and every part not built yet (the model and solver, the model's circuit fault, the datasheet, the decompressed response). The design failures met so far are in `doc/failures.rst`, and the review of the plan and of the first circuit, with the test that covers each finding, is in `doc/design_review.rst`.
