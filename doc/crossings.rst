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
``make crossings``. The configuration is ``benches/crossings.toml``. It has no
drawn cells, so every figure comes from the schematic with estimated wire loads.
It carries no row and is not part of CI, so the limits below are read by hand
from the rows of the specification, the project's own rows and the rows of the
``ota``, ``rtrim`` and ``ccomp`` configurations.

Corners
-------

The crossings are the corners where a block is most likely to stop working:
slow and cold, fast and hot at the low supply, and passives against transistors
at both ends of temperature.

=============== ======= ======= ======== ===============
Corner          Process Supply  Temp     Resistors, MIM
=============== ======= ======= ======== ===============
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
``bias_op``         The whole macro in track after a 100 ns supply ramp, read
                    at 20 us. vbp, the reference, diode, M5 and M7 currents,
                    the sinks' headroom over VDSsat, and the time at which vbp
                    is last 1 mV from its final value.
``ccomp_c``         Cc between 50 ohm sources at half the supply, read at 1 MHz.
``clkgen_timing``   The macro with the clock generator on its own supply branch,
                    clock from 1.01 us (after vbp settles). Non-overlap gaps,
                    early leads, complement skews, 10 to 90% edge times, hold
                    window and the generator's supply current.
``ota_ac``          The macro's own cells with a Tian probe at the amplifier
                    output. Operating point, open-loop gain at the pins, loop
                    gain, crossover and phase margin in hold at 0.5, 0.9, 1.0
                    and 1.3 V and in track.
``ota_dc``          The amplifier alone with vbp from a 100 uA diode, the deck
                    of the ``ota`` configuration's ``dc_gain`` row. Open-loop
                    gain at 0.5, 0.9 and 1.3 V, output swing, and the offset
                    and input range of a follower.
``sampler_ron``     S1 (bootstrapped, from hold into track) and S4 in track and
                    S3 in hold, over 0.5 to 1.3 V in 20 mV steps. The charge
                    that S4 leaves on Cs when it opens, in the macro at 0.5 and
                    1.3 V.
``rtrim_r``         Rz at code 8 and the smallest and largest step between codes.
``rtrim_codes``     Rz and the step at every code.
=================== ==========================================================

The whole-circuit ``step`` and ``inl`` decks of this configuration run at
code 8, untrimmed, so their figures show how far code 8 is from the optimum at
each crossing. The sign-off reads settling and INL at the code that the
production trim freezes. The noise deck runs at the corner's own temperature,
while the noise row is taken at 125 C.

Results
-------

Every figure below comes from one run of the crossings on 3a2b936, before the
tail and the load had separate bias lines, schematic with estimated wire loads, on
two cores. It has not been run again since the split::

    signoff sim benches/crossings.toml bias_op ccomp_c clkgen_timing ota_ac ota_dc \
      rtrim_codes rtrim_r sampler_ron step inl op noise \
      --corner ss_cold,ff_hot_1v7,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot \
      -j 2 --out build/crossings/run

This is the command of ``make crossings`` with ``-j 2`` added. In the table,
ssL is ss with low passives and ffH is ff with high passives. A limit in
parentheses is a design budget of the architecture, not a row.

=================  ======================================  =============  =======  ==========  ========  =======  ========  =======
Bench              Figure                                  Limit          ss_cold  ff_hot_1v7  ssL_cold  ssL_hot  ffH_cold  ffH_hot
=================  ======================================  =============  =======  ==========  ========  =======  ========  =======
``bias_op``        vbp within 1 mV after the ramp (ns)                    355.9    310.8       320.9     317.3    345.3     341.8
``bias_op``        M5 current (uA)                                        391.9    407.3       392.6     403.8    403.7     411.7
``bias_op``        M7 current (uA)                                        897.3    914.5       898.9     912.6    912.7     923.5
``bias_op``        sink headroom over VDSsat (V)                          0.069    0.277       0.125     0.254    0.288     0.413
``ccomp_c``        Cc (pF)                                 6.8 to 9.2     8.883    6.995       6.995     6.995    8.883     8.883
``rtrim_r``        Rz at code 8 (ohm)                      358 to 696     588.1    489.3       452.9     501.0    572.2     625.7
``rtrim_r``        smallest step between codes (%)         0 or more      3.52     3.58        3.50      3.55     3.57      3.58
``rtrim_r``        largest step between codes (%)          7.5            7.03     7.16        7.00      7.11     7.13      7.15
``clkgen_timing``  smaller non-overlap gap (ns)            (0.5 to 2.5)   1.675    1.341       1.675     1.756    1.021     1.143
``clkgen_timing``  phi1e lead on phi1 (ns)                 (0.5 to 1.5)   1.030    0.829       1.030     1.114    0.563     0.690
``clkgen_timing``  phi2e lead on phi2 (ns)                 (0.5 to 1.5)   1.196    1.025       1.196     1.349    0.733     0.891
``clkgen_timing``  largest complement skew (ns)            (0.15)         0.097    0.075       0.097     0.089    0.072     0.070
``clkgen_timing``  hold window (ns)                        (44 to 48)     45.57    46.38       45.57     45.19    47.41     46.93
``ota_ac``         hold phase margin at 0.9 V (deg)        40             76.86    75.73       78.34     75.29    78.95     83.13
``ota_ac``         lowest hold phase margin, 0.5 to 1.3 V  40             67.36    75.44       67.62     75.01    78.81     82.88
``ota_ac``         hold crossover at 0.9 V (MHz)                          74.5     40.9        64.4      42.3     73.9      41.9
``ota_ac``         track phase margin (deg)                40             54.99    57.90       63.64     56.77    68.18     66.99
``ota_dc``         DC gain at 0.9 V, amplifier alone       2000           3288     1939 miss   3481      2687     3295      2081
``ota_dc``         follower offset (mV)                                   0.478    2.288       1.437     1.488    0.694     0.690
``sampler_ron``    S1 largest resistance (ohm)                            4.331    6.492       4.680     8.080    3.052     5.280
``sampler_ron``    S1 change over 0.5 to 1.3 V (ohm)       (15)           0.396    0.398       0.549     0.661    0.140     0.180
``sampler_ron``    S3 largest resistance (ohm)                            483.5    12.59       483.5     27.14    15.42     8.918
``sampler_ron``    level of S3's largest resistance (V)                   0.98     0.90        0.98      0.90     1.14      0.80
``sampler_ron``    S4 resistance (ohm)                                    85.84    110.2       85.84     144.8    46.77     84.01
``sampler_ron``    S4 charge at 0.5 V, as printed (fC)                    -4.711   -7.014      -5.727    -6.332   -6.727    -8.406
``sampler_ron``    S4 charge at 1.3 V, as printed (fC)                    -4.758   -6.908      -5.680    -6.260   -8.615    -10.38
``op``             M1 headroom (V)                         0.1            0.4927   0.1760      0.5093    0.2954   0.4042    0.1870
``op``             M5 headroom (V)                         0.2            0.2066   0.5444      0.2067    0.3995   0.5195    0.7136
``op``             DC gain in hold                         2000           3330     2015        3510      2737     3328      2168
``op``             M7 headroom at 1.3 V (V)                0.2            0.2705   0.2039      0.2695    0.2029   0.4712    0.4050
``step``           held error (mV)                         10             1.699    2.756       2.163     2.496    2.211     2.574
``step``           settling margin, code 8 (ns)            0 or more      4.323    13.17       22.19     12.76    11.24     1.581
``step``           rising settling time, code 8 (ns)                      40.95    32.92       23.09     32.13    35.87     45.07
``step``           memory (mV)                                            +0.079   +0.185      +0.080    +0.170   -0.078    -0.200
``step``           supply power (mW)                       2.7 at tt      2.437    2.509       2.440     2.491    2.789     2.843
``inl``            INL, code 8 (mV)                        0.4            0.2712   0.04734     0.01623   0.03385  0.01302   0.2195
``noise``          x_weight                                               1.252    1.289       1.320     1.298    fails     1.218
``noise``          noise at the corner's temperature (uV)  150 at 125 C   88.58    143.4       97.25     142.9    fails     125.5
=================  ======================================  =============  =======  ==========  ========  =======  ========  =======

The limits come from these rows: ``capacitance`` of ``ccomp``;
``resistance``, ``monotonic`` and ``step_spread`` of ``rtrim``; ``dc_gain`` of
``ota``; ``phase_margin``, ``track_stability``, ``hold``, ``settling``,
``inl``, ``noise`` and ``power`` of the specification; ``m1_headroom``,
``tail_headroom``, ``dc_gain`` and ``load_headroom`` of the project. The
phase margin, settling and INL rows hold at the trimmed code, and these
figures are at code 8.

Compared with 6e04027
---------------------

The last crossings run before this one was on 6e04027, the design before the
bootstrapped S1, Cs of 5.5 pF and the degenerated bias. Only the figures whose
change tells something are repeated here.

=======================================  ==============  ========  ========
Figure                                   Crossing        6e04027   3a2b936
=======================================  ==============  ========  ========
S1 largest resistance (ohm)              ss_cold         204.0     4.331
S3 largest resistance (ohm)              ss_cold         483.5     483.5
Settling margin, code 8 (ns)             ff_highrc_hot   never     1.581
Settling margin, code 8 (ns)             ss_cold         2.921     4.323
INL, code 8 (mV)                         ss_cold         0.368     0.2712
DC gain in hold (``op``)                 ff_hot_1v7      2009      2015
vbp within 1 mV after the ramp (ns)      ss_cold         330.2     355.9
=======================================  ==============  ========  ========

Findings
--------

- Every row that the crossings read is met except one, and one figure is
  missing. The ``dc_gain`` row of the ``ota`` configuration reads 1939 at ff,
  1.7 V and 125 C with low passives, 61 V/V under its 2000 (met since the bias
  lines were split, see the end of this list). That configuration
  runs at tt, ss_hot and ff_cold only, so no CI run sees this crossing, which
  is inside the specification's ranges. The same amplifier inside the macro
  (``op``) gives 2015 there and meets the project's own ``dc_gain`` row. On the
  amplifier's extraction, with its ff_cold corner taken to the crossing, the
  ``ota`` configuration gives the same 1938.6 and prints the row as missed::

      signoff sim signoff/ota.toml ota_dc --corner ff_cold --at vdd=1.7 --at temp=125 -j 1

- The cause is the input pair's output conductance at ff and 125 C. An
  operating point of this run's ``ota_dc`` deck at the crossing, with each
  device's gds, VDS and VDSsat printed, puts M1 at 0.281 V of VSD against
  0.111 V of VDSsat. Its gds of 125 uS is most of the
  conductance at n1, where the degenerated mirror M4 adds only about 10 uS.
  The low supply costs twice. The pair's n-well sits on vdd, so at 1.7 V its
  VSG is smaller and the tail falls with it, which leaves M1 0.03 V less VSD
  than at 1.9 V (gds 114 uS there). M7 has 0.80 V of VSD instead of 1.00 V, and
  its gds rises from 29 to 36 uS, which takes about 8% from the second stage.
  At ff_hot (1.9 V, same passives and temperature) the bench gives 2338
  (``signoff sim benches/crossings.toml ota_dc --corner ff_hot -j 1``). The
  stand-alone deck also runs M5 and M7 5 to 6% above their currents in the
  macro (432 and 960 uA against 407 and 914 uA), because its vbp came from a
  100 uA diode of its own, so its gain read lower than the macro's. Since the
  tail and the load have separate bias lines, the deck takes each from its own
  diode at the macro's density, and the extracted amplifier reads 2022 at the
  crossing (``signoff sim signoff/ota.toml ota_dc --corner ff_cold --at vdd=1.7
  --at temp=125 -j 1`` on 6fd8239).
- The noise bench cannot run at ff_highrc_cold. ngspice prints a NaN
  drain-current term in the hold run for ``xsampler.xdischarge``, which grips
  the bootstrap capacitor's lower plate at vss in hold and so conducts with no
  voltage across it. The post-processor refuses the term, so that crossing has
  no noise figure. The noise row is taken at 125 C, where
  every corner runs. At 6e04027 the same failure came from a clock driver.
- The bootstrapped S1 stays between 2.91 and 8.08 ohm and changes by 0.66 ohm
  or less over the signal range at every crossing, where the switch on phi1
  reached 204 ohm at ss_cold. S3 is still a plain transmission gate and keeps
  its dead zone near 1.0 V at ss, 1.7 V and -40 C (483.5 ohm with either set
  of passives). It sits inside the hold loop, and the hold phase margin at
  1.0 V falls to 67.4 degrees there against 76.9 degrees at 0.9 V.
- At code 8 every crossing settles inside the hold, the slowest being ff with
  high passives at 125 C (1.58 ns left), which never entered the band at
  6e04027. INL at code 8 is largest at ss_cold (0.271 mV). The trim is not run
  at the crossings in this target, so these are the untrimmed figures.
- M5 keeps 0.207 V over VDSsat at ss, 1.7 V and -40 C, and M7 0.203 V at 1.3 V
  out at ss, 1.7 V and 125 C with low passives, so the tail and load rows hold
  by 7 and 3 mV at those crossings. M1 keeps 0.176 V at ff, 1.7 V and 125 C.
- The bias sinks keep 69 mV over VDSsat at ss_cold, the least of any crossing,
  and the diode still carries 99.0 uA. vbp is within 1 mV by 356 ns at the
  latest, before the first held value that any row reads at 500 ns.
- Supply power at ff and 1.9 V is 2.789 and 2.843 mW, above the 2.7 mW that the
  specification sets at tt alone. It is not a row at these corners.
- The clock generator holds its budgets at every crossing: gaps of 1.02 to
  1.86 ns, early leads of 0.56 to 1.35 ns, skews of 0.097 ns or less and a
  hold window of 45.19 to 47.41 ns.
- ``sampler_ron`` converts the voltage step across Cs into charge with 4.0 pF,
  the value of Cs when the deck was written. Cs is now 5.5 pF, so the charge
  that S4 leaves is 1.375 times the printed figure. The voltage step on X that
  the figure stands for is unaffected.

Trimmed settling at the crossings
---------------------------------

``make settling`` runs the ``trim`` bench of ``benches/settling.toml`` with the
amplifier, ``rtrim`` and ``ccomp`` extracted, as the sign-off rows see them, at
the twelve crossings of 1.7 and 1.9 V and -40 and 125 C with each process and its
passives (tt typical, ss high, ff low) and at the four passive corners against the
transistors. Each crossing has its own production trim at 27 C and 1.8 V, and every
step is read against its own hold stretched with the clock paused. The figures
below come from ``make settling`` at 65db7c5. Margin is the settling row's figure,
"over 8" the ``trim_vs_mid`` figure (code 8's settling less the frozen code's),
"read" the held value at the read less the step's final value (the project's row
``settled_at_read``, at most 0.8 mV), and "repeat" the held value after the
full-scale rise less a repeat at 1.3 V.

===============  =====  ============  ============  ============  ============  ==========  ==========
Crossing         Code   Margin (ns)   Over 8 (ns)   Read (mV)     Repeat (mV)   PM hold     PM track
===============  =====  ============  ============  ============  ============  ==========  ==========
tt_1v7_cold      9      19.25         -1.97         +0.215        -0.141        75.89       59.12
tt_1v7_hot       9      16.7          +7.54         +0.404        -0.174        75.29       55.85
tt_1v9_cold      9      22.6          -0.936        +0.198        -0.139        75.66       58.86
tt_1v9_hot       9      11.95         +2.6          +0.389        -0.178        74.88       56.29
ss_1v7_cold      5      12.47         +6.95         +0.17         -0.107        76.82       59.25
ss_1v7_hot       5      14.3          +6.03         +0.506        -0.788        74.86       56.41
ss_1v9_cold      5      20.33         +6.31         +0.254        -0.173        76.55       64.34
ss_1v9_hot       5      6.31          -6.56 miss    +0.491        -0.553        74.23       56.23
ff_1v7_cold      13     20.01         +3.54         +0.177        -0.115        73.3        62.66
ff_1v7_hot       13     18.66         +8.29         +0.323        -0.217        75.79       55.04
ff_1v9_cold      13     25.7          +7.69         +0.158        -0.109        72.83       55.62
ff_1v9_hot       13     20.87         +8.45         +0.304        -0.188        75.3        55.47
ss_lowrc_cold    13     14.62         -3.78 miss    +0.124        -0.0644       67.5        38.79 miss
ss_lowrc_hot     13     15.3          +5.09         +0.333        -0.249        74.27       53.44
ff_highrc_cold   5      21.91         +6.53         +0.254        -0.177        77.23       61.89
ff_highrc_hot    5      12.17         +6.96         +0.365        -0.383        75.52       58.68
===============  =====  ============  ============  ============  ============  ==========  ==========

- Every crossing settles inside the hold at its frozen code, with 6.31 ns left at
  the least (ss, 1.9 V, 125 C), and the read error is 0.51 mV at the most. The run
  of 6fd8239, with all of the load line's plates on vdd, gave the same codes and
  margins within 0.1 ns except at ff with high passives, which froze code 6
  there.
- At ss, 1.9 V and 125 C the frozen code 5 settles 6.56 ns later than code 8. The
  search at 27 C and 1.8 V picks code 5 for a fast step whose first peak is 8.8 mV,
  and that peak settles later when hot and at 1.9 V. At ss, 1.7 V and -40 C with
  low passives, code 13 is 3.78 ns slower than code 8 and its track loop keeps
  38.79 degrees, under the 40 of ``track_stability``. These three are on the
  pending list.
- With typical passives and cold, code 9 is 0.94 and 1.97 ns slower than code 8.
  The specification asks the trimmed code to beat the mid code at the slow and
  fast passive corners only.
- The repeat figure is largest at ss and 125 C (-0.79 mV at 1.7 V). On the shared
  bias line the track phase's kick carried about 1 mV of it. What carries the rest
  on the separate lines has not been isolated.
