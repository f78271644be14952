# censettle

censettle is a trimmed flip-around track-and-hold hard macro on SKY130 (sky130A) for a 10-bit, 10 MS/s converter. One sampling capacitor takes the input in track and is flipped around a two-stage Miller amplifier in hold, so the amplifier's offset cancels and the feedback factor is close to one. The amplifier is compensated by doublet decompression: the nulling resistor puts the left-half-plane zero between the dominant and the first non-dominant pole, so the held output can settle to 0.1% faster than with the classic two-pole sizing. The resistor is trimmed by a 4-bit code on pins. The macro runs from 1.7 to 1.9 V at -40 to 125 C.

This first circuit is built at the typical corner, as transistors, and is not drawn yet. Several rows of the specification are still missed; they are listed under "Open items".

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
 ibias (10 uA) --> bias --> vbp (ota), 5 pF on vcm
```

In track, S1 connects the bottom plate B to the input and S4 closes the amplifier around itself, so X sits at vcm plus the offset. S4 opens first, and S1 about 1 ns later. In hold, S3 flips B onto the output and the amplifier restores X, so the output equals the sampled input with the offset cancelled. The converter's switch is driven by `phi2e`, which falls before `phi2`, so the converter samples while the loop is still closed.

## Results

Figures from the schematic with estimated wire loads, all from one `signoff run signoff/censettle.toml` (every bench at every corner, 26 minutes on 8 cores, 2026-12-25). The specification asks for settling, INL and phase margin on extracted transistors; no cell is drawn yet, so these are schematic figures. The noise row is taken at 125 C with each corner's process and supply, so ss_cold repeats ss_hot and ff_cold repeats ff_hot.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Held error (hold_tt, hold) | 10 mV | 3.34 | 3.33 | 2.43 | 4.23 | 5.83 | `step`, code 8 |
| Settling margin, trimmed | 0 ns or more | 32.57 | 23.95 | 23.51 | 33.54 | 24.94 | `trim` |
| Trimmed code (frozen at 27 C, 1.8 V) | | 7 | 4 | 4 | 10 | 10 | `trim` |
| Gain over code 8 | 0 ns or more | 1.25 | 8.75 | 6.98 | **-0.23** | 6.30 | `trim` |
| Hold phase margin, trimmed | 40 deg | 68.9 | 79.8 | 60.9 | 50.1 | 80.2 | `trim` |
| Track phase margin, trimmed | 40 deg | 69.2 | 72.7 | 74.9 | 58.5 | 77.1 | `trim` |
| Endpoint INL | 0.4 mV | 0.057 | **0.424** | 0.032 | 0.026 | **0.896** | `inl`, code 8 |
| Output noise at 125 C | 150 uV | **313** | **306** | **306** | **327** | **327** | `noise`, code 8 |
| Supply power | 2.7 mW | 1.85 | | | | | `step` |
| Offset sigma, untrimmed (stretch) | 3 mV | 0.013 | | | | | `offset`, 20 samples |

Misses are in bold. The settling row reads the time left in the hold window after the last exit from the 0.8 mV band; the held value and the band's reference are read 0.3 ns before `phi2e` falls.

More figures at tt (same runs):

- Step at code 8 (`step`): settling 15.14 ns up and 12.33 ns down, 31.3 ns of margin. The up step shows one extremum of +0.35 mV inside the band; the down step rings at -58 and +30 mV during the slew recovery.
- Trim (`trim`, rising step): code 8 settles in 15.14 ns with one extremum of +0.35 mV; code 7 in 13.89 ns with +3.88 then -4.33 mV, the decompressed shape with both extrema past the 0.8 mV bounds; code 6 in 20.10 ns with +8.79 and -0.58 mV. The trim keeps code 7. The optimum that touches both bounds lies between codes 7 and 8.
- Two-pole comparison (`make twopole`): the same amplifier with its zero on the output pole and damped for the band (Rz 787 ohm, Cc 2.14 pF, computed from the transistors' gm and capacitances) settles in 17.7 ns with a 44 mV overshoot, against 15.14 ns at code 8 and 13.89 ns at the trimmed code 7 with the same stimulus. The decompressed sizing is 1.17 times faster at code 8 and 1.27 times faster trimmed, on the transistors (`twopole` from `make twopole` at tt, `trim` from the full run).
![Rising step at tt](doc/step_tt.png)

The plot (`make plots`, from the `make twopole` run at tt, schematic) shows the output against its settled value after the rising full-scale step. Both sizings share the slew and a slow tail of about 0.3 mV.

- Offset: the amplifier's own offset at X in track spreads by 3.15 mV (sigma, 20 samples); the held output's offset spreads by 0.013 mV around a 2.8 mV mean, which is the charge of S4.
- Noise terms at tt, 125 C: 201 uV sampled across Cs in track, 239 uV at the output in hold, of which 52 uV is the kT/C of Cs.

## Recorded runs

All at tt, schematic, 2026-12-25.

- Tolerance (`make tolerance`): `step` and `inl` rerun with reltol 1e-6 instead of 1e-5. Settling (15.14 ns up, 12.33 ns down), margin and held error did not move in the printed digits; the extrema moved by at most 0.03 mV (the -58.21 mV slew-recovery peak); INL moved from 0.05727 to 0.05735 mV and the gain error by 0.0001%.
- CPU time of one simulated clock period of the whole circuit, one ngspice thread: 8.6 s in `step` and 11.0 s in `inl` through signoff (21 periods each; the figure includes loading the kit's models), 10.4 and 11.5 s at reltol 1e-6.
- Whole `signoff run signoff/censettle.toml`: 26 minutes (1571 s for the benches) on 8 cores. The whole CI run (`.ci/run` in a clean clone, empty HOME, tests and then `signoff run`) took 1786 s on 8 cores, against the 30 minutes aimed at; it prints its wall time at its end.

## Use

Two commands set the project up and run it. The main job simulates the whole track-and-hold at typical and prints its figures:

    make typical

The test command runs the project's tests and then `signoff run` on every configuration in `signoff/`, as CI does:

    make check

`signoff` is a tool this project needs; it is installed on the build machine and is not part of the repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which CI prints.

Other targets:

| Target | What it does |
|---|---|
| `make stimulus` | Writes the clock and input waveforms and their sample schedules in `benches/stimulus/` |
| `make gmid` | gm/ID tables of the core devices, swept in ngspice, in `build/gmid/` |
| `make twopole` | The two-pole comparison at tt |
| `make tolerance` | `step` and `inl` at tt, then again at reltol 1e-6, with the CPU time of a clock period |
| `make cells` | The block testbenches in `benches/cells/` at tt |
| `make plots` | The README's plot from the `make twopole` run; needs matplotlib |
| `make test` | The Python tests alone |

Python 3 with numpy and scipy runs the scripts, and pytest runs the tests. `.ci/run` installs them from PyPI.

## Blocks

| Cell | Contents |
|---|---|
| `ota` | PMOS (`pfet_01v8_lvt`) input pair, NMOS mirror, PMOS tail of 300 uA, NMOS common-source second stage of 600 uA |
| `rtrim` | Nulling resistor of binary-weighted `res_high_po` branches in parallel with a fixed branch, switched by transmission gates, with its own code inverters; R = 8 Ru / (23 - code), 912 to 2620 ohm at tt |
| `ccomp` | Compensation capacitor, 2.0 pF of `cap_mim_m3_1` |
| `sampler` | Cs of 2 pF (`cap_mim_m3_1`), S1 and S3 as transmission gates of `nfet_01v8_lvt` and `pfet_01v8`, S4 |
| `clkgen` | Two-phase non-overlapping clock with the early phases `phi1e` and `phi2e`, complements and drivers |
| `bias` | NMOS reference diode for the 10 uA input, a 100 uA PMOS diode for `vbp`, 5 pF of MIM on `vcm` |

The top level is `netlist/censettle.sp`, with the estimated wire loads in `netlist/wires.sp`. The testbenches drive the macro through the fixture in `benches/fixture.sp`: supply, bias current and `vcm` through their source resistances, the input through 100 ohm with 1 ns edges, the clock through 100 ohm with 0.2 ns edges, and the converter's load as a transmission gate into 1 pF of MIM. Every whole-circuit testbench starts from a supply ramp.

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
| `inl` | Endpoint-fit INL over 17 levels from 0.5 to 1.3 V, read when `phi2e` falls |
| `noise` | Track and hold `.noise` of every source, integrated from 1 kHz to 10 GHz and added in power. ngspice has no periodic noise analysis, so this is an estimate |
| `offset` | Held offset at 0.9 V and the amplifier's offset at X, one mismatch sample a run |
| `twopole` | The two-pole comparison; no row |

## Open items

`signoff/pending` lists every row that is not met and every part not built yet (the model and solver, the layout, the planted faults and the crossings runs). The design failures met so far are in `doc/failures.rst`, and the review of the plan with the test that covers each finding is in `doc/design_review.rst`.
