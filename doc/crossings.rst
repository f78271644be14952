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

All figures are from the schematic with estimated wire loads, from one run of the
crossings on 6e04027, the decompressed sizing with M6 at 422.4 um
(``signoff sim benches/crossings.toml`` with the benches and crossings of
``make crossings``, run ``/tmp/me_cross8``, 5 cores, 2026-12-26). The whole-circuit ``step`` and ``inl`` decks of this
configuration run at code 8, untrimmed, so their figures show how far code 8 is
from the optimum at each crossing; the sign-off reads settling and INL at the code
that the production trim freezes. The noise figure is at the corner's own
temperature. In the table, ssL is ss with low passives and ffH is ff with high
passives.

===============  ======================================  =======  ==========  ========  =======  ========  =======
Bench            Figure                                  ss_cold  ff_hot_1v7  ssL_cold  ssL_hot  ffH_cold  ffH_hot
===============  ======================================  =======  ==========  ========  =======  ========  =======
``bias_op``      M7 current (uA)                         888.1    918.1       888.1     914.3    912.6     934.0
``bias_op``      vbp within 1 mV after the ramp (ns)     330.2    290.6       302.3     296.1    318.9     314.7
``ota_ac``       hold gain at 0.9 V                      3336     2014        3514      2743     3328      2150
``ota_ac``       hold phase margin at 0.9 V (deg)        80.31    76.04       77.87     75.34    82.03     83.92
``ccomp_c``      Cc (pF)                                 8.883    6.995       6.995     6.995    8.883     8.883
``rtrim_r``      Rz at code 8 (ohm)                      588.1    489.3       452.9     501.0    572.2     625.7
``sampler_ron``  S1 largest resistance (ohm)             204.0    8.816       204.0     15.32    10.85     6.267
``sampler_ron``  S3 largest resistance (ohm)             483.5    12.59       483.5     27.14    15.42     8.918
``op``           M1 headroom (V)                         0.4938   0.1756      0.5103    0.2952   0.4042    0.1855
``op``           M5 headroom (V)                         0.2076   0.5439      0.2079    0.3992   0.5195    0.7121
``op``           DC gain                                 3336     2009        3514      2735     3328      2150
``op``           M7 headroom at 1.3 V (V)                0.2710   0.2036      0.2701    0.2027   0.4712    0.4042
``step``         settling margin, code 8 (ns)            2.921    10.15       21.55     9.821    10.07     never
``step``         held error (mV)                         2.427    3.781       2.991     3.432    3.103     3.575
``inl``          INL, code 8 (mV)                        0.368    0.1237      0.04306   0.1134   0.04484   0.3054
``noise``        noise at the corner's temperature (uV)  102.6    140.0       110.8     139.7    -         126.8
===============  ======================================  =======  ==========  ========  =======  ========  =======

Findings
--------

- The bias settles within 331 ns of the supply ramp, the amplifier keeps a hold
  phase margin of 75.3 degrees or more, M1 keeps 0.17 V and M5 0.21 V over
  VDSsat, and M7 keeps 0.20 V with the output at 1.3 V at every crossing.
- The DC gain in hold is 2009 at ff, 1.7 V and 125 C with low passives, 9 V/V over
  the 2000 of the ``dc_gain`` row. With M6 at 384 um it was 1926 there (run
  ``/tmp/me_cross7`` on a406ad7), because M6 at 907 uA left M1 only 0.168 V.
  M6 is now 422.4 um (``doc/failures.rst``).
- S1 and S3 have a dead zone near 1.0 V at ss, -40 C and 1.7 V (204 and 483
  ohm), with either set of passives. The hold loop keeps its phase margin there.
- At code 8, the step never enters the 0.8 mV band at ff with high passives and
  125 C, and INL at ss_cold reaches 0.37 mV: both are far from their trimmed
  codes (5 at the slow corners, 12 at the fast ones). The trim is not run at the
  crossings in this target.
- The noise bench fails at ff_highrc_cold: ngspice prints a NaN term for a clock
  driver that is off in the operating point at -40 C, and the post-processor
  refuses it. The noise row is taken at 125 C only, where every corner runs.
