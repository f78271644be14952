Block benches at the crossings
==============================

Each block of the track-and-hold has a short testbench under ``benches/cells``
that holds the block in the macro's own surroundings: the amplifier with Cc and
Rz at code 8 and the hold or track feedback network, the sampler with Cs and its
phases from the clock generator, the clock generator with every switch gate and
the converter's switch on its outputs. Signals, references and clocks come
through 100 ohm to 1 kohm sources with real edges, and the supply through
0.2 ohm. The kit and the cells come from signoff, never from a fixed path
(``rtrim_codes`` aside).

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

All figures are from the schematic with estimated wire loads. Each was made by
``signoff sim benches/crossings.toml BENCH --corner CORNER --out FOLDER``, one
bench a run and at most two runs at once. The folders are
``/tmp/blocks_BENCH`` at tt, ``/tmp/blocks_BENCH_ss_cold`` and
``/tmp/blocks_BENCH_ff_hot_1v7``.

============= ===================== ======== ======== ==========
Bench         Figure                tt       ss_cold  ff_hot_1v7
============= ===================== ======== ======== ==========
bias_op       vbp_v                 0.601    0.4026   0.6455
bias_op       vsg_diode_v           1.199    1.297    1.054
bias_op       reference_ua          10.1     10.09    10.1
bias_op       diode_ua              40.03    39.17    40.25
bias_op       m5_ua                 388.1    371.4    393.4
bias_op       m7_ua                 793.8    773      799.1
bias_op       m5_gain               9.694    9.481    9.775
bias_op       m7_gain               19.83    19.73    19.85
bias_op       out_v                 0.6001   0.5996   0.6016
bias_op       vbp_settle_ns         975.5    1111     860.9
bias_op       startup_us            0.9686   1.125    0.8361
bias_op       m7_drift_pct          4.02e-06 6.63e-06 1.15e-06
ccomp_c       c_pf                  7.913    8.883    6.995
clkgen_timing gap_track_to_hold     1.191    1.471    1.211
clkgen_timing gap_hold_to_track     1.207    1.511    1.236
clkgen_timing lead_phi1e            0.878    1.021    0.974
clkgen_timing lead_phi2e            0.966    1.138    1.04
clkgen_timing rise_phi1e_after_phi1 -0.174   -0.209   -0.19
clkgen_timing rise_phi2e_after_phi2 -0.166   -0.206   -0.161
clkgen_timing skew_phi1             0.024    0.07     0.035
clkgen_timing skew_phi1e            0.088    0.082    0.096
clkgen_timing skew_phi2             0.034    0.085    0.071
clkgen_timing skew_phi2e            0.025    0.022    0.02
clkgen_timing hold_window           46.46    45.73    46.27
clkgen_timing supply_ua             48.21    42.19    57.11
clkgen_timing edge_phi1_ps          538      629      612
clkgen_timing edge_phi1b_ps         569      717      640
clkgen_timing edge_phi1e_ps         327      421      313
clkgen_timing edge_phi2_ps          459      517      458
clkgen_timing edge_phi2b_ps         465      589      510
clkgen_timing edge_phi2e_ps         97       107      99
clkgen_timing edge_phi2eb_ps        78       93       92
ota_ac        hold_n1_v             0.8529   0.9021   0.7942
ota_ac        hold_gm1_ms           2.417    2.798    1.96
ota_ac        hold_gm6_ms           9.251    10.54    7.908
ota_ac        hold_c_n1_ff          910.8    941.5    885.5
ota_ac        hold_c_out_ff         194.9    213.5    184.7
ota_ac        hold_supply_ua        1175     1137     1185
ota_ac        hold_dc_gain          2617     3012     1031
ota_ac        hold_gain_db          68.36    69.58    60.27
ota_ac        hold_ugf_mhz          37.96    90.21    30.67
ota_ac        hold_pm_deg           80.99    76.81    77.8
ota_ac        hold_0v5_dc_gain      1990     2542     723.6
ota_ac        hold_0v5_pm_deg       82.34    73.28    78.95
ota_ac        hold_1v0_ugf_mhz      37.64    81.29    30.61
ota_ac        hold_1v0_pm_deg       80.59    66.97    77.66
ota_ac        hold_1v3_dc_gain      2059     2068     656.9
ota_ac        hold_1v3_ugf_mhz      37.31    75.37    30.21
ota_ac        hold_1v3_pm_deg       80.24    83.63    77.51
ota_ac        track_dc_gain         2325     2855     883
ota_ac        track_gain_db         67.33    69.11    58.92
ota_ac        track_ugf_mhz         40.17    82.24    33.97
ota_ac        track_pm_deg          73.53    74.65    70.34
ota_dc        dc_gain_low           2452     2926     1248
ota_dc        dc_gain               3038     3347     1628
ota_dc        dc_gain_high          2464     2413     1106
ota_dc        swing_low_v           0.3512   0.3506   0.4027
ota_dc        swing_high_v          1.451    1.4      1.352
ota_dc        offset_mv             1.05     0.4968   2.495
ota_dc        follow_low_v          0.33     0.19     0.54
ota_dc        follow_high_v         1.13     0.83     1.31
sampler_ron   s1_min_ohm            2.705    2.726    3.054
sampler_ron   s1_mid_ohm            6.939    44.81    5.036
sampler_ron   s1_max_ohm            9.402    193.3    5.036
sampler_ron   s1_change_ohm         6.697    190.5    1.983
sampler_ron   s1_peak_v             1.02     0.98     0.9
sampler_ron   s3_min_ohm            6.763    6.815    7.636
sampler_ron   s3_mid_ohm            17.34    111.8    12.59
sampler_ron   s3_max_ohm            23.5     483.2    12.59
sampler_ron   s3_peak_v             1.02     0.98     0.9
sampler_ron   s4_ohm                78.2     85.83    110.2
sampler_ron   s4_charge_low_fc      -15.22   -7.894   -14.31
sampler_ron   s4_charge_high_fc     -19.48   -7.859   -14.31
rtrim_r       r8_ohm                560.2    751.5    531.5
rtrim_r       step_min_pct          4.504    3.936    4.56
rtrim_r       step_max_pct          12.39    12.4     12.55
============= ===================== ======== ======== ==========

The whole-circuit benches were run at tt through this configuration as a check
of their entries. ``op`` (``/tmp/blocks_op``) gives an open-loop gain of 2617 in
hold at 0.9 V, the same as ``ota_ac``. ``step`` (``/tmp/blocks_step``) gives a
held error of 3.49 mV and 4.46 ns of settling margin, and ``noise``
(``/tmp/blocks_noise``) 89.1 uV at 27 C.

Findings
--------

Every block works at these three corners: the phases reach the rails at both
clock levels, vout sits at its held level, and the bias currents stay
within 5% of their tt values. The sampler and the amplifier look weak at a
crossing.

- **S1 and S3 at ss_cold.** The transmission gates have a dead zone near 1.0 V.
  S1 rises from 2.7 ohm to 193 ohm near 0.98 V, a change of 190 ohm over 0.5
  to 1.3 V against 6.7 ohm at tt. The sampler was sized for 6.8 ohm of change
  at ss, 125 C and 1.7 V, and at -40 C the change is 28 times that. With Cs it
  moves the tracking time constant by about 0.8 ns across the signal range,
  which is a tracking harmonic that the sizing did not allow for. S3 reaches
  483 ohm at the same level. Its pole with Cs falls near 80 MHz, close to the
  hold loop's crossover (81 MHz at 1.0 V), and the hold phase margin drops
  from 76.8 degrees at 0.9 V to 67.0 degrees at 1.0 V. That is still above
  40 degrees, but held levels near 1.0 V are the worst case of the phase
  margin row at this corner. The ``step`` and ``inl`` benches at ss_cold will
  show what the dead zone does to the held error.
- **Amplifier gain at ff_hot_1v7.** The open-loop gain in hold falls to 1031
  at 0.9 V (2617 at tt), 724 at 0.5 V and 657 at 1.3 V. With vbp from the
  100 uA diode of ``ota_dc`` it is 1628 at 0.9 V. A gain near 700 alone is a
  static error of 0.15%, and its change across the range bends the held
  output, which is the hot-corner INL failure already listed as open. The follower tracks only
  from 0.54 V, 60 mV below vcm, so the input pair is at the edge of saturation
  in track. The systematic offset rises to 2.5 mV.
- **Follower range at ss_cold.** The input range ends at 0.83 V, which leaves
  0.23 V above vcm for the input pair.

Two more observations need no change now:

- vbp settles to 1 mV only 0.86 to 1.11 us after the supply ramp starts. The
  filter's 52 ns time constant holds for small signals, but at start-up the
  40 uA diode slews the filter capacitor and the M5 and M7 gates. A converter
  that samples within the first microsecond sees vbp still moving.
- The phi2e and phi2eb edges, under 0.1 ns, are read at the bench's 50 ps
  maximum step. A 20 ps step gave 76 and 55 ps at tt, at twice the run time.

Other crossings
---------------

The block benches were also run once at the four crossings of passives against
transistors, all in one command with two runs at once
(``signoff sim benches/crossings.toml BENCH... --corner
ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot -j 2``). The folders are
``/tmp/blocks_rest`` and, for ``sampler_ron`` after its read window was fixed,
``/tmp/blocks_rest_sampler``. These are schematic figures too. The main ones
are below, and the run folders hold the rest.

============= ================= ============= ============ ============== =============
Bench         Figure            ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot
============= ================= ============= ============ ============== =============
bias_op       m7_ua             773           797.6        792.6          813.3
bias_op       vbp_settle_ns     831.6         863.2        1105           1160
ccomp_c       c_pf              6.995         6.995        8.883          8.883
clkgen_timing gap_track_to_hold 1.471         1.577        0.897          1.041
clkgen_timing gap_hold_to_track 1.51          1.586        0.917          1.059
clkgen_timing lead_phi1e        1.022         1.184        0.66           0.839
clkgen_timing hold_window       45.73         45.19        47.36          46.8
ota_ac        hold_0v5_dc_gain  2785          1420         2331           603.5
ota_ac        hold_dc_gain      3281          1982         2934           985.6
ota_ac        hold_1v3_dc_gain  2307          1207         2495           849.1
ota_ac        hold_ugf_mhz      64.36         34.55        43.87          23.71
ota_ac        hold_pm_deg       87.15         78.65        84.96          84.76
ota_ac        hold_1v0_pm_deg   77.19         78.47        84.42          84.63
ota_ac        track_pm_deg      79.85         69.77        77.97          77.96
ota_dc        offset_mv         1.367         1.512        0.6718         0.7943
ota_dc        follow_low_v      0.19          0.43         0.27           0.49
ota_dc        follow_high_v     0.84          1.09         1.21           1.46
ota_dc        swing_low_v       0.3515        0.4016       0.3508         0.4509
ota_dc        swing_high_v      1.401         1.351        1.55           1.55
sampler_ron   s1_change_ohm     190.5         6.828        4.477          0.5735
sampler_ron   s1_max_ohm        193.3         10.85        6.168          3.567
sampler_ron   s3_max_ohm        483.2         27.14        15.41          8.918
sampler_ron   s4_charge_low_fc  -9.777        -10.73       -10.76         -29.03
sampler_ron   s4_charge_high_fc -9.734        -10.72       -45.07         -56.48
sampler_ron   s4_read_high_ps   600           600          491            597.2
rtrim_r       r8_ohm            616           593.2        590.5          646.9
rtrim_r       step_min_pct      3.818         4.485        4.525          4.553
============= ================= ============= ============ ============== =============

- The S1 and S3 dead zone of ss_cold is the same at ss_lowrc_cold (193 and
  483 ohm), so it comes from the transistors and not from the passives.
- ff_highrc_hot has the lowest amplifier gain of all: 604 in hold at 0.5 V and
  986 at 0.9 V. The follower's low end is 0.49 V there, 0.11 V below vcm.
- ff_highrc_cold has the shortest non-overlap gaps, 0.90 and 0.92 ns, and
  phi1e leads phi1 by only 0.66 ns.
- At the two ff_highrc corners the charge on Cs at 1.3 V reads 45 and 56 fC,
  against 8 to 19 fC elsewhere. We have not yet separated S4's own charge from
  the disturbance of b as S1 starts to open.
- The phase margin stays at 67 degrees or more in hold and 69.8 degrees or more
  in track at all seven corners.

The whole-circuit benches have not been run at the crossings. ``make crossings``
stops before its first run because signoff refuses ``rtrim_codes`` at more than
one corner: its deck has a fixed 1.8 V supply and never uses ``{vdd}``.
