Block benches at the crossings
==============================

Each block of the track-and-hold has a short testbench under ``benches/cells``
that holds the block in the macro's own surroundings: the amplifier with Cc and
Rz at code 8 and the hold or track feedback network, the sampler with Cs and its
phases from the clock generator, the clock generator with every switch gate and
the converter's switch on its outputs. Signals, references and clocks come
through 100 ohm to 1 kohm sources with real edges, and the supply through
0.2 ohm. The kit and the cells come from signoff, never from a fixed path.

We run these benches, and the whole-circuit ``step``, ``inl``, ``op`` and
``noise`` benches, at the crossings of the specification's ranges with
``make crossings``. The configuration is ``benches/crossings.toml``. It is
schematic only, carries no row and is not part of CI.

Corners
-------

The crossings are the corners where a block is most likely to stop working:
slow and cold, fast and hot at the low supply, and passives against transistors
at both ends of temperature.

=============== ======= ======= ======== ===============
Corner          Process Supply  Temp     Resistors, MIM
=============== ======= ======= ======== ===============
tt              tt      1.8 V   27 C     typical
ss_cold         ss      1.7 V   -40 C    high
ff_hot_1v7      ff      1.7 V   125 C    low
ss_lowrc_cold   ss      1.7 V   -40 C    low
ss_lowrc_hot    ss      1.7 V   125 C    low
ff_highrc_cold  ff      1.9 V   -40 C    high
ff_highrc_hot   ff      1.9 V   125 C    high
=============== ======= ======= ======== ===============

Benches
-------

=================== ==========================================================
Bench               What it holds and reads
=================== ==========================================================
``bias_op``         The whole macro in track after a 100 ns supply ramp.
                    vbp, the reference, diode, M5 and M7 currents, and the
                    time at which vbp is last 1 mV from its final value.
``ccomp_c``         Cc between 50 ohm sources at half the supply, read at 1 MHz.
``clkgen_timing``   The macro with the clock generator on its own supply branch,
                    clock from 1.01 us (after vbp settles). Non-overlap gaps,
                    early leads, complement skews, 10 to 90% edge times, hold
                    window and the generator's supply current.
``ota_ac``          The macro's own cells with a Tian probe at the amplifier
                    output. Operating point, open-loop gain at the pins, loop
                    gain, crossover and phase margin in hold at 0.5, 0.9, 1.0
                    and 1.3 V and in track. The ``hold_*`` rows without a level
                    are at 0.9 V.
``ota_dc``          The amplifier alone, so that its own configuration can run
                    the deck on its extraction, with vbp from a 100 uA diode.
                    Open-loop gain at 0.5, 0.9 and 1.3 V, output swing, and the
                    offset and input range of a follower.
``sampler_ron``     S1 and S4 in track and S3 in hold, driven by two clock
                    generators at fixed clock levels, over 0.5 to 1.3 V in
                    20 mV steps. The charge that S4 leaves on Cs when it opens,
                    in the macro at 0.5 and 1.3 V, taken with the 4.0 pF of Cs
                    at tt. It is read 0.6 ns after phi1e falls, or earlier if
                    phi1 has begun to fall by then.
``rtrim_r``         Rz at code 8 and the smallest and largest step between codes.
``rtrim_codes``     Rz against code as a table. It prints no ``name = value``
                    line, so signoff shows no figure for it.
=================== ==========================================================

The output swing is the range of output levels, 50 mV apart, at which the gain
is still at least half its value at 0.9 V. The follower range is the input
range around 0.6 V over which the follower's error stays within 1 mV of its
offset at 0.6 V. Times without a unit in their name are in ns, and the gains
``*_dc_gain`` are in V/V.

Results
-------

All figures are from the schematic with estimated wire loads, from one
``make crossings`` run (``build/crossings/summary.txt``, 472 s on 8 cores,
2026-12-25). The whole-circuit ``step`` and ``inl`` decks of this configuration
run at code 8, untrimmed, so their figures show how far code 8 is from the
optimum at each crossing; the sign-off reads settling and INL at the code that
the production trim freezes. The noise figure is at the corner's own
temperature. In the table, ssL is ss with low passives and ffH is ff with high
passives.

===============  ======================================  =======  ==========  ========  =======  ========  =======
Bench            Figure                                  ss_cold  ff_hot_1v7  ssL_cold  ssL_hot  ffH_cold  ffH_hot
===============  ======================================  =======  ==========  ========  =======  ========  =======
``bias_op``      M7 current (uA)                         785.6    811.5       785.6     807.8    807.7     825.6
``bias_op``      vbp within 1 mV after the ramp (ns)     275.4    249.3       258.1     255.3    268       265.7
``ota_ac``       hold gain at 0.9 V                      3445     2127        3605      2835     3439      2290
``ota_ac``       hold phase margin at 0.9 V (deg)        71.87    82.41       81.35     81.31    73.13     86.62
``ccomp_c``      Cc (pF)                                 8.883    6.995       6.995     6.995    8.883     8.883
``rtrim_r``      Rz at code 8 (ohm)                      713.3    593.3       546.5     603.4    699.3     764.6
``sampler_ron``  S1 largest resistance (ohm)             193.3    5.037       193.3     10.86    6.168     3.567
``sampler_ron``  S3 largest resistance (ohm)             483.3    12.59       483.3     27.14    15.41     8.918
``op``           M1 headroom (V)                         0.5027   0.1838      0.5173    0.3034   0.4133    0.196
``op``           M5 headroom (V)                         0.2049   0.5406      0.2052    0.3957   0.5169    0.7087
``op``           DC gain                                 3445     2122        3605      2827     3439      2290
``op``           M7 headroom at 1.3 V (V)                0.2673   0.1989      0.2664    0.1979   0.4676    0.3996
``step``         settling margin, code 8 (ns)            never    4.247       18.46     2.479    5.789     never
``step``         held error (mV)                         2.425    3.929       2.998     3.781    3.059     3.473
``inl``          INL, code 8 (mV)                        0.7028   0.2131      0.07067   0.2608   0.09528   0.7051
``noise``        noise at the corner's temperature (uV)  101.8    138.2       108.7     137.6    -         126.4
===============  ======================================  =======  ==========  ========  =======  ========  =======

Findings
--------

- Every block works at every crossing: the bias settles within 280 ns of the
  supply ramp, the amplifier keeps a DC gain of 2122 or more and a hold phase
  margin of 71.9 degrees or more, M1 keeps 0.18 V and M5 0.20 V over VDSsat.
- M7 keeps 0.1989 V (ff_hot_1v7) and 0.1979 V (ss_lowrc_hot) over VDSsat with
  the output at 1.3 V and 1.7 V, just under the project's 0.2 V row, the same
  margin that misses at ss_hot in the sign-off (``signoff/pending``).
- S1 and S3 have a dead zone near 1.0 V at ss, -40 C and 1.7 V (193 and 483
  ohm), with either set of passives. The hold loop keeps its phase margin there.
- At code 8, the step never enters the 0.8 mV band at ss_cold and at ff with high
  passives and 125 C, and INL reaches 0.70 mV at those two crossings: both are
  far from their trimmed codes. The trim is not run at the crossings in this
  target.
- The noise bench fails at ff_highrc_cold: ngspice prints a NaN term for a clock
  driver that is off in the operating point at -40 C, and the post-processor
  refuses it. The noise row is taken at 125 C only, where every corner runs.
