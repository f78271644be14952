Design failures
===============

Each entry is a failure met while building the first circuit at typical, with
its cause and the fix. Figures are from the schematic at tt unless a corner is
named. Entries marked open are also rows of ``signoff/pending``.

Bias line kicked by the output
------------------------------

The first ``bias`` ran the PMOS diode on ``vbp`` at 20 uA. The output and the
tail swing at every hold start and kick ``vbp`` through about 0.2 pF of drain
overlap. With the diode's low gm against about 6 pF of gates, the load current
came back slowly and left a 2 mV tail past 20 ns of hold. The diode now carries
100 uA (ten units of the reference), which brings its recovery to a few
nanoseconds.

Reference common mode disturbed by the input pair
-------------------------------------------------

A wide input pair (gm/ID near weak inversion) put several picofarads of gate on
``vcm`` and on X. Each hold start pulled ``vcm`` through its 1 kohm source and
the disturbance reached the held value. The pair was cut to 60/0.5 um, and
``bias`` carries 5 pF of MIM on ``vcm``.

Second stage cut off in the rising slew
---------------------------------------

With 300 uA in the output stage, a rising step needs more than
Itail (1 + CL/Cc) from M7, so M6 switched off and the output overshot as n1
recovered. The output stage now runs at 600 uA. A slew-recovery undershoot of
about 6 mV remains after the rising slew at tt (see the open entry on the
decompressed response).

Converter switch kicks the output
---------------------------------

The converter's transmission gate starts to turn off about 0.1 ns before
``phi2e`` crosses mid-rail and kicks ``vout`` as it does. Held values read at the
crossing carried part of that kick. The testbenches now read the held value
0.3 ns before ``phi2e`` falls through mid-rail, which is the converter's own
sampling instant.

Series trim switches
--------------------

A chain of series segments shorted by transmission gates needed switches too
large for the compensation node. At ss_cold the gates sit near threshold at the
1 V level of n1, and the widths put about 1 pF along the resistor. ``rtrim`` now
switches binary-weighted ``res_high_po`` branches in parallel with a fixed
branch, with switches of a few kohm.

Noise bench ran on a railed amplifier
-------------------------------------

The hold ``.noise`` gave X its DC level through a resistor to ``xdut.vout``. That
name is a new, floating node, because a port takes the name of the net outside
the subcircuit. X had no DC path, the operating point railed the output at 1.8 V,
and the hold noise read 46 uV instead of 239 uV. The resistor now goes to
``vout``, is noiseless, and the post-processing refuses an operating point in
which X is more than 50 mV from ``vcm``.

Track offset read after S4 opened
---------------------------------

The offset testbench first read X minus ``vcm`` 1 ns before the hold, after S4
had opened and kicked X by about 40 mV. It now reads 5 ns before the hold.

Comment syntax in cells
-----------------------

Inline ``$`` comments on device lines broke netgen's reading of the cells.
Reasons now sit on ``*`` lines above each device.

Loop-gain probe on the wrong side
---------------------------------

The first Tian probe injected its current on the amplifier side of the break
and read a loop gain that did not match the open-loop response. The current
source now injects at the probe's far node, as the method requires, and a test
deck with a known two-pole loop (``tests/cases/tian_two_pole.sp``) checks it.

Fatal-line match on the deck title
----------------------------------

The check for ngspice errors matched the word "error" in a deck title and
failed good runs. It now matches only lines that begin with an error.

First-stage headroom at 125 C (fixed)
-------------------------------------

With ``vcm`` at 0.6 V the tail sits at 0.6 V plus the pair's VSG, and n1 sits at
the VGS of M6. At 125 C the pair keeps only 0.25 to 0.29 V of VSD, the first
stage gain falls to 4 to 6 and the DC gain to 107 (ff_hot) to 155 (tt at
125 C), against 700 at tt and 27 C. The gain error reaches 0.7% and the
endpoint INL misses 0.4 mV at ss_hot (0.42 mV) and ff_hot (0.90 mV). A pair of
120/1 um with the mirror and M6 at L = 1 um raised the DC gain to about 2000 at
tt and ff_hot, both at 125 C, in operating-point runs. It is not yet in the
cells, because gm6 doubles and the compensation has to be sized again with it.
The headroom window below mended it (``op`` at every corner).

Output noise (fixed)
--------------------

The held output noise at 125 C is 313 uV at tt against 150 uV. Track and hold
contribute 201 and 239 uV. The largest terms are the mirror and the second stage
(``nfet_01v8_lvt``, whose channel noise in the kit's model is about three times
4kTgm at 10 MHz), M7 and the bias chain through ``vbp``. The input pair itself
contributes about 65 uV. Attempts so far, with the track term before the hold
operating point was mended:

#. Cc from 2.0 to 3.0 pF: track 201 to 195 uV. Most of the track noise lies
   between 30 and 300 MHz, above the loop's crossover, so Cc barely acts.
#. 10 pF of MIM on ``vbp``: track 201 to 185 uV.
#. Pair and mirror at L = 1 um with a wider output device: track 201 to 213 uV.

A second stage and mirror on quieter devices, a filtered bias line and a larger
Cc with more first-stage current are the next steps. The quieter amplifier and
its noise budget (``doc/noise.rst``) brought the figure under 150 uV at every
corner.

Decompressed response not at the bounds (fixed)
-----------------------------------------------

At tt the full-scale rising step slews, dips about 6 mV below the settled value
as the second stage recovers, and then settles with one small overshoot
(+0.35 mV at code 8). Code 7 rings to +3.9 and -4.3 mV, outside the 0.8 mV band,
so the optimum lies between the two codes. Lowering Cc by 1 to 3% at code 8 moves
the first extremum from +0.35 to +1.6 mV while the slew-recovery dip stays near
-8 mV. The step's shape is set by the slew recovery more than by the small-signal
doublet, and the trim reads it as it is.

The model bench and the solver explain why. At tt the model's hold loop (Cc
7.97 pF, Rz 642 ohm, gm1 3.18 mS, gm2 6.5 mS with M6's degeneration, beta 0.66)
has its crossover near 66 MHz and its output poles at 111 MHz, so at this Cc the
small-signal step is monotonic at every Rz and settles in 41.6 ns. The solver puts
the two-pole optimum at 414 ohm and 5.76 pF (10.0 ns) and the decompressed sizing
at 478 ohm and 5.05 pF (7.7 ns), both small signal (``signoff sim signoff/censettle.toml model --corner tt``
at 1552071). Cc stays at 8 pF because the first stage's noise in hold
scales as kT/(beta Cc), and the noise row has 17 uV left at the worst corner.

Three sizings nearer the solver's were stepped on transistors at tt (amplifier
extracted, Rz and Cc scaled in copies of the netlist of 1552071, step runs whose
command was not recorded):

#. Cc 7.2 pF with Rz 641, 705 and 770 ohm: the rising slew ends in an overshoot of
   +20.8, +15.7 and +11.6 mV, settling in 42.5, 41.0 and 30.9 ns.
#. Cc 6.8 pF with Rz 770 ohm: +25.3 mV, 41.0 ns.
#. The solver's region, Cc 4.3 pF with Rz 393 and 450 ohm: +192 mV and -18 mV
   after the slew, 43.4 and 42.1 ns.

With less Cc the first stage slews faster than M7 can charge the load
(Itail (1 + CL/Cc) exceeds its 800 uA), M6 cuts off and the output overshoots as
n1 recovers. The decompressed response needs both a smaller Cc and more output
current, which the noise and power rows do not leave room for.

The two-pole comparison (``make twopole`` at 4256e45, tt, schematic, before the
slow-corner amplifier and the S1 change) put
the zero on the output pole for Cc from 4 to 10 pF. The fastest, 5 pF, settled in
32.90 ns with +153.5 mV after the slew; the product at code 8 settled in 33.36 ns
and the solver's sizing (485 ohm, 4.71 pF) in 31.53 ns with +164.9 mV. On
transistors the product is therefore no faster than the best two-pole sizing
(0.986 times), because slewing and its recovery set the settling at every sizing.

The fourth attempt followed the practical procedure of the thesis's "Discussion"
section on the transistor step at tt, with Cc held at 8 pF and the output
stage's current as a further knob (amplifier extracted, devices scaled in copies
of the netlist of 8af1219, about 30 step runs at tt whose command was not
recorded). On the amplifier of that time
the rising step at code 8 rang to +4.32 and -5.94 mV after the slew and settled in
27.84 ns. Three things moved it to the bounds:

- M7 raised to 907 uA and the tail lowered to 407 uA, so that M7 carries the slew
  into Cc and the load with M6 still on. M7 alone at 1.06 times removed the ring
  (32.5 ns, approaching from below), and the tail alone at 1.1 times made it worse.
- Rz lowered to 0.775 of its value (the trim unit from 5.78 to 4.48 um), which
  brings the first extremum back up to the upper bound. At 0.76 the ring grows to
  +2.1 mV and at 0.79 the first extremum falls to -0.18 mV.
- Six MIM plates on vbp instead of four. The rising step kicks vbp through M7,
  and with four plates the line's recovery left a hump about 31 ns into the hold
  of +0.81 and +0.86 mV at 0.785 and 0.78 of Rz, outside the band. Six plates
  hold it at +0.73 mV in the same copies and +0.76 mV in the signoff run below.

In ``signoff run signoff/censettle.toml`` at a406ad7 (core extracted) the
rising step at code 8 and tt had its first two extrema after the slew at +0.77 and
-0.41 mV, and settled in 19.01 ns, the falling step in 27.25 ns (27.84 and 31.79 ns
before). The crossings then showed the DC gain short at ff, 1.7 V and 125 C (see
below), and M6 was widened from 384 to 422.4 um. In ``signoff run
signoff/censettle.toml`` at 6e04027 the extrema are +0.91 and -0.74 mV, nearer the thesis's shape,
and the steps settle in 20.58 and 27.39 ns. The trim freezes code 8 at tt, 5 at the
slow corners and 12 at the fast ones. The power at tt rose from 2.595 to 2.693 mW,
7 uW inside the limit.

Frozen trim code slower than mid code at ff_cold (fixed)
--------------------------------------------------------

The trim searches at 27 C and 1.8 V with the corner's process and passives and
freezes the code it finds. With fast transistors and low passives it keeps code
10. At -40 C and 1.9 V that code settles in 13.78 ns against 13.55 ns at code 8,
so ``trim_vs_mid`` misses by 0.23 ns at ff_cold (``signoff run
signoff/censettle.toml`` at aa9d98c, schematic). At 27 C the same process and passives settle in 13.40 ns at code
10 and 19.63 ns at code 8; cold, code 8 speeds up to 13.55 ns and code 10 does
not. The rule sees one temperature only. Not mended yet, and the cause is not
analysed: a code that is never slower than code 8 over temperature needs the
search to weigh the cold and hot ends, or a zero that tracks 1/gm6. With the
quieter amplifier and the new trim law the fast corners freeze a code that is
faster than code 8 at both temperatures (``trim``, see the README).

Bias line too slow to start (fixed)
-----------------------------------

The first filtered bias line (10 kohm, four MIM plates to vdd, a 40 uA diode)
was sized for a 52 ns time constant from its MIM alone. The gates of M5 and M7
add about 5 pF, and the MIM on vdd carries vbp up with the supply ramp, so vbp
starts near vdd and the diode's 40 uA can only slew it down at 4 V/us. In a
step run at tt vbp was still 45 mV high at 500 ns, the first held value that a
row reads, and M7 ran at 590 uA instead of 790 uA (schematic, a step run with
vbp saved). Every whole-circuit figure of that variant was taken with a bias
that had not settled. The diode now runs at 100 uA through 2 kohm, and the
``startup`` bench reads vbp and the held output at every period from the supply
ramp and fails a corner where either is still moving at the first read.

Headroom window missed at the corners (fixed)
---------------------------------------------

The quieter amplifier (degenerated lvt mirror and M6) met its hold operating
point at tt, but at ss, 1.7 V and -40 C the tail source kept only 0.114 V over
VDSsat, and at ff and 125 C the DC gain fell to 1393 (``op`` at ss_cold and
ff_hot, schematic). The pair's VSG moves by 0.34 V between those two corners
while n1 and d2 move by about 0.1 V, so no single pair size fits both ends with
n1 at 0.8 V. Five variants were run through ``op`` at ss_cold, ff_hot and tt. A
pair of L 0.5 cost half the gain. The fix lowers n1 and d2 by 0.1 V (a wider M6
and mirror, less degeneration) and the VSG of the pair (1200/0.8) and of M5
(the bias diode and its mirrors at 0.89 uA/um).

Held output kept a slow tail from vbp and vcm (fixed)
-----------------------------------------------------

With the amplifier extracted, the step at tt never entered the 0.8 mV band: after
the ringing the output stayed 1.0 to 1.2 mV off for the whole hold
(``signoff sim signoff/censettle.toml step --corner tt`` at 15a1fbd, amplifier extracted). A copy of
the step deck with X, vbp and vcm saved, run at ff_hot on the schematic of the same
commit (command not recorded), showed where it went: every step kicks vbp through
M7's Cgd and vcm through the input pair's Cgs, and the 2 kohm filter on vbp (35 ns)
and the 20.5 pF on vcm with its 1 kohm source (20 ns) were still recovering when
the hold ended. The stretched reference hold let both relax, so an unchanged
level read 1.5 mV apart in a normal and a stretched hold. Two changes were run at
tt on the extraction: vcm on 5.1 pF (tail 0.7 mV), and vcm on 5.1 pF with vbp on
the diode alone (tail 0.3 mV, ``signoff sim signoff/censettle.toml step --corner tt`` on the
variant that 5a08e86 committed). The second was kept; it costs
14 uV of noise at 125 C (129.1 uV in all).

INL at the slow corners (fixed)
-------------------------------

The endpoint INL row is met at tt and at the fast corners and missed at one slow
corner in every attempt so far (full ``signoff run``, amplifier, trim resistor and
Cc extracted, the other cells schematic):

#. First circuit: 0.42 mV at ss_hot and 0.90 mV at ff_hot. The input pair left
   saturation at 125 C; mended by the headroom window.
#. Headroom window, INL read at code 8: 0.138 mV at ss_hot but 0.956 mV at
   ss_cold. The production trim picks code 4 at the slow corners, and code 8
   never enters the 0.8 mV band there, so the bow (largest at 1.0 V, where S1 and
   S3 are weakest at ss, -40 C and 1.7 V) is settling error.
#. INL read at the code frozen by the production trim, as the part is used: 0.20
   mV at ss_cold but 0.655 mV at ss_hot. Code 4 settles there with 1.07 ns left
   in the hold, so the levels that follow the largest steps are read barely
   settled.

Both slow corners need more settling margin at their own codes: a faster slew
(the tail current against the 2.7 mW limit, now 2.47 mW at tt) or a flatter
settling against code (design review, D3 and D4). The slow-corner design below
mends it.

Load headroom at ss_hot (fixed)
-------------------------------

M7 keeps 0.1991 V over VDSsat at ss_hot with the output at 1.3 V, against the
0.2 V of the project's ``load_headroom`` row (``op``). Its VDSsat is that of the
bias diode, which the headroom window set to 0.89 uA/um for M5. A lower density
lowers the currents or needs wider devices, and a lower current slows the rising
slew at ss_hot, where settling has 1.07 ns left. The slow-corner design below
lowers the diode's density and mends it.

Planted fault not caught by the op bench (fixed)
------------------------------------------------

With the amplifier's inputs swapped, the ``op`` post-processor stopped on its
check that X sits at vcm, so ``dc_gain`` gave no value at any corner and signoff
could not count the fault as caught (first full run). The bench now prints X's
and the output's offsets with the probe's gain, which reads 7e-5 for the railed
loop, and the fault fails ``dc_gain`` as it should (``tests/test_op.py``).

Slow settling and load headroom at the slow corners
---------------------------------------------------

At ss_hot the production trim froze code 4, which left the 0.1% band 1.07 ns before
the end of the hold, and the endpoint INL read 0.655 mV. We ran the step at that
code with the internal nodes and the drain currents of M1 to M7 saved (a copy of
the step deck of 9f27348 at code 4 and ss_hot, command not recorded, amplifier,
trim resistor and Cc extracted, the other cells schematic). The rising full-scale step went through four phases:

- The flip pulls X down to 0.2 V, so M2 takes the whole tail current, and the tail
  node drops by 0.2 V and pulls ``vcm`` down by 21 mV.
- The output slews from 3 to 24 ns at 31 to 33 V/us. M5 gives 390 to 400 uA, but M1
  conducts again as X rises, so only 300 to 320 uA reaches Cc (8.8 pF at the high
  capacitor corner). M6 keeps about 100 uA throughout, so the first stage sets the
  rate and M7 has little to spare.
- The slew recovery rings to +2.6 and -1.5 mV by 32 ns.
- A slow tail of +0.8 to +1.0 mV lasts to the end of the hold. The pair turns back on
  at the end of the slew, its gate charge pulls ``vcm`` 6 mV high, and ``vcm``
  recovers through its 1 kohm source with about 9 ns, because the pair's gate adds
  about 5 pF to the 5.1 pF of MIM. The held output moves with the ``vcm`` error.

At ss_cold and code 4 (the same deck at ss_cold) the slew is the same, with M6
down to 70 uA, and an overdamped approach from -17 mV at 23 ns enters the band at
39.7 ns. Slew current alone buys little here. M5 and M7 must grow together, and the
power margin at tt pays for about 5% of both, about 1 ns of slew. The ``vcm`` tail
was the larger term.

The attempts, each at ss_hot. Variant A is dc73a9b and variant B is 2b25455, and
each run is one ``signoff sim signoff/censettle.toml BENCH --corner CORNER`` of the
bench named, or a copy of the step deck at the code named where the command was
not recorded:

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Result
   * - ``vcm`` on two plates (2.55 pF), amplifier unchanged, code 4
     - step deck at code 4 on a copy of 9f27348
     - band left at 30.2 ns (14.8 ns margin), 0.483 mV off at the end of the hold
   * - ``vcm`` with no plate, amplifier unchanged, code 4
     - step deck at code 4 and ``noise`` at ff_hot and 125 C, on a copy of 9f27348
     - 0.369 mV off at the end, but the output noise reads 151.3 uV at ff_hot
   * - M5 at 4.2 and M7 at 8.4 times the ``vbp`` diode, the diode at 0.83 uA/um,
       ``vcm`` on two plates
     - ``inl`` and the step deck at code 4, dc73a9b (A)
     - INL 0.443 mV at code 3. At code 4 the band is left at 35.4 ns and the end
       error is 0.241 mV
   * - As above, ``vcm`` on one plate (1.3 pF)
     - ``inl``, 2b25455 (B)
     - INL 0.344 mV at code 3

The last variant is kept. The lower density of the ``vbp`` diode also brings M7's
VDSsat down, which mends ``load_headroom`` at ss_hot. Its rows, each from one
``signoff sim signoff/censettle.toml BENCH --corner CORNER`` (amplifier, trim
resistor and Cc extracted, the other cells schematic), or from ``signoff run
signoff/ota.toml``, at the commit given. The ``op`` bench does not see the ``vcm``
plates, so variant A's run stands for B:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Run
   * - ``inl`` at ss_hot, code 3
     - 0.344 mV
     - at most 0.4 mV
     - ``inl --corner ss_hot``, 2b25455
   * - ``inl`` at ss_cold, code 3
     - 0.197 mV
     - at most 0.4 mV
     - ``inl --corner ss_cold``, 2b25455
   * - ``inl`` at tt (code 7), ff_cold and ff_hot (code 11)
     - 0.167, 0.069 and 0.203 mV
     - at most 0.4 mV
     - ``inl --corner tt``, ``ff_cold`` and ``ff_hot``, 2b25455
   * - ``settling`` at tt, ss_hot, ss_cold, ff_cold, ff_hot
     - 17.96, 14.80, 6.26, 18.85, 18.44 ns
     - at least 0
     - ``trim`` at each corner, 2b25455
   * - ``phase_margin`` (hold), lowest at ff_cold
     - 75.1 deg
     - at least 40 deg
     - ``trim --corner ff_cold``, 2b25455
   * - ``track_stability``, lowest at ff_cold
     - 50.2 deg
     - at least 40 deg
     - ``trim --corner ff_cold``, 2b25455
   * - ``trim_vs_mid`` at tt, ff_cold and ff_hot
     - 1.55, 2.20 and 12.69 ns
     - at least 0
     - ``trim`` at each corner, 2b25455
   * - ``load_headroom`` at ss_hot
     - 0.2042 V
     - at least 0.2 V
     - ``op`` at each corner, dc73a9b
   * - ``tail_headroom`` at ss_cold
     - 0.2065 V
     - at least 0.2 V
     - ``op`` at each corner, dc73a9b
   * - ``m1_headroom``, lowest at ff_hot
     - 0.2074 V
     - at least 0.1 V
     - ``op`` at each corner, dc73a9b
   * - ``dc_gain``, lowest at ff_hot
     - 2450
     - at least 2000
     - ``op`` at each corner, dc73a9b
   * - ``hold``, highest at ff_hot (code 8)
     - 4.74 mV
     - at most 10 mV
     - ``step`` at each corner, 2b25455, and ``step --corner tt``, dc73a9b
   * - ``power`` at tt
     - 2.572 mW
     - at most 2.7 mW
     - ``step --corner tt``, dc73a9b
   * - ``noise`` at 125 C, highest at ff
     - 146.6 uV
     - at most 150 uV
     - ``noise`` at each corner with ``--at temp=125``, 2b25455
   * - ``startup`` at ss_cold, ss_hot, ff_hot
     - 100, 100, 0 ns
     - at least 0
     - ``startup`` at each corner, 2b25455
   * - ``offset_sigma`` at tt, 20 mismatch samples
     - 0.0096 mV
     - at most 3 mV
     - ``offset --corner tt --samples 20``, 2b25455
   * - ``ota`` configuration (DRC, LVS, ``dc_gain``)
     - SIGNOFF PASS, 2551
     - at least 2000
     - ``signoff run signoff/ota.toml``, 2b25455

The production trim now freezes code 3 at the slow corners, code 7 at tt and code 11
at the fast corners. At ff_hot the output is within 0.1 mV at the first read but not
at the read before it, so the start-up margin is one clock period less than at the
slow corners.

What is left at ss_hot is ``vbp``. M7's Cgd kicks it up by about 4 mV during the slew,
and it recovers with about 14 ns, so at code 3 the output is still 0.40 mV high at the
end of the hold (the step deck at code 3 and ss_hot on 2b25455, command not
recorded). Less MIM on ``vbp`` shortens the
recovery but raises the kick and the bias noise, and more diode current would need
power that is no longer there.

SFDR set by the sampler's capacitance (fixed)
------------------------------------------------------

The held sine (``sine``, 64 held samples of a 31-cycle sine, 0.9 +- 0.4 V, at the
code frozen by the production trim) gave 53.0 dB at tt and 55.7 dB at ss_hot on
the schematic, while the model gave 70.9 and 66.7 dB for the same record. HD2 was
the largest spur. We ran the sampler alone with its clock generator, held in track
and driven by the sine through 100 ohm as in the bench fixture (a deck of its own
on the cells of 36d93ec, schematic, command not recorded). The spur was already there:

.. list-table::
   :header-rows: 1

   * - Corner
     - HD2 at vin
     - HD2 at b
     - vin, 0.5 to 1.3 V
     - b with Cs, 0.5 to 1.3 V
   * - tt
     - -54.4 dBc
     - -53.2 dBc
     - 0.93 to 1.89 pF
     - 5.18 to 6.17 pF
   * - ss_hot
     - -56.1 dBc
     - -56.1 dBc
     - 1.10 to 2.00 pF
     - 5.87 to 6.81 pF

The capacitance on vin and b rose by about 2 pF across the swing, almost all of
it the channel of the 1600 um PMOS of S1 forming as the level rises. Its current
through the source resistance distorts the input before S1 is reached, which a
flat S1 resistance cannot correct. The model's track equation had S1 as a
level-dependent resistance into a linear capacitance, so it could not see this.

The model now reads the capacitance at vin and at b against level from the
switch sweep (an AC probe at 1 MHz on a copy of the sampler with both pins held at
the level) and tracks with two nodes, vin behind the source and b behind S1. The
estimated wires on both nets are added. With the old sampler the model gave
53.11 dB at tt and 56.0 dB at ss_hot (``signoff sim signoff/censettle.toml model``
at each corner, 36d93ec), within 0.3 dB of the transistors.

The track delay is roughly Rs C(v) + R(v) Cs, so the capacitance and the
resistance of S1 trade against each other. We swept the widths of S1 with the
model's track alone (switch sweeps on copies of the sampler of 36d93ec, 64-sample
record, command not recorded):

.. list-table::
   :header-rows: 1

   * - S1 n / p (um)
     - tt
     - ss_hot
     - S1 change, ss_hot
   * - 400 / 1600
     - 53.2 dB
     - 56.2 dB
     - 6.8 ohm
   * - 800 / 400
     - 58.5 dB
     - 58.1 dB
     - 21.8 ohm
   * - 1200 / 600
     - 60.5 dB
     - 61.4 dB
     - 14.5 ohm
   * - 2000 / 600
     - 65.8 dB
     - 67.5 dB
     - 13.8 ohm
   * - 2400 / 600
     - 70.3 dB
     - 68.6 dB
     - 13.6 ohm
   * - 3200 / 600
     - 75.8 dB
     - 69.3 dB
     - 13.2 ohm

A narrow n device with a wide p device cancels the rising capacitance with a
falling resistance at ss_hot only, and moves with corner, so we did not use it.
A wide n device works at both corners because its channel and its n+ junctions
lose capacitance as the level rises, against the smaller p channel. S3 hardly
matters: halving it, or making its n device four times wider, moved the figure by
0.2 dB at most.

We tried S1 at 2400 um of ``nfet_01v8_lvt`` in 240 fingers and 600 um of
``pfet_01v8`` in 16. Its change over the swing is 13.6 ohm at ss_hot (the budget
is 15 ohm), and its peak at ss, -40 C and 1.7 V fell from 193 to 180 ohm. With
it, the ``sine`` bench of ``benches/crossings.toml`` at e064906 (tt and ss_hot,
schematic) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Transistors
     - Model
     - Hold window
   * - tt
     - 6
     - 67.87 dB
     - 68.6 dB
     - 43.82 ns (46.08 before)
   * - ss_hot
     - 2
     - 64.38 dB
     - 62.04 dB
     - 41.88 ns (44.79 before)

The model bench gave 64.79 dB at ss_hot (``signoff sim signoff/censettle.toml model --corner
ss_hot`` at e064906), so the
``sfdr`` row was met and the stretch row was not. The cost is in hold. The loop
load rose from 4.72 to 5.40 pF at ss_hot (0.9 V, code 2), and the six times larger
gate on phi1 delays its fall and with it the start of hold, so the hold window
is 2.3 ns shorter at tt and 2.9 ns shorter at ss_hot.

The trim at tt (``signoff sim signoff/censettle.toml trim --corner tt`` at e064906) picked
code 9 and left 8.43 ns of settling margin, with 80.6 degrees in hold and 56.8
degrees in track. Noise at 125 C was 131.9 uV at tt and 138.7 uV at ff_hot
(``signoff sim signoff/censettle.toml noise --at temp=125`` at each corner,
e064906),
within the 150 uV row. The same trim with the old sampler (at 36d93ec) picked code
8 and left 17.02 ns, with 82.5 and 59.0 degrees. The wider S1 therefore costs 8.6 ns of settling margin at tt, from the
heavier bottom plate and the later start of hold. At ss_hot the trim (``trim
--corner ss_hot`` at e064906) found no code that settles
inside the hold (codes 4 to 8), against 1.07 ns of margin before. S1 was
therefore returned to 400 / 1600 um, and with the new model the ``sfdr`` row fails at
56.0 dB (``model --corner ss_hot`` at 36d93ec). The fix stays open until the hold window is won back (a stronger phi1
driver in the clock generator, or less of S1 on b) or the trade is made at a
narrower n device, such as 1200 to 2000 um.

Note that ss_cold is still poor in the model's track alone (45.7 dB before and
44.8 dB after), because S1 peaks near 180 ohm at mid-rail. No row covers it.

With the slow-corner amplifier the hold has more margin at ss_hot, so we tried the
middle of the scan, S1 of 1600 um n and 600 um p, on the extracted amplifier. The
model bench gave 63.44 dB at ss_hot. The trim left 14.32, 7.79 and 8.15 ns of
settling margin at tt, ss_hot and ss_cold (codes 7, 3 and 3), the INL read
0.323 mV at ss_hot and 0.187 mV at ss_cold, the noise at ff_hot and 125 C 146.2 uV
and the power at tt 2.595 mW. Each figure is one ``signoff sim
signoff/censettle.toml`` run of ``model``, ``trim``, ``inl``, ``noise`` (with
``--at temp=125``) or ``step`` at the corners named, at 7ff2f8d. This sizing is
kept. The planted fault, its p device at 150 um, gives 53.0 dB (``model --corner
ss_hot`` on a copy of 7ff2f8d with the fault's patch applied).


Model agreement lost with the wider S1, then at the decompressed sizing (open)
------------------------------------------------------------------------------

With S1 at 400/1600 um the model's 0.1% settling was 11.6% from the transistors'
at tt (full ``signoff run`` before the change). With 1600/600 um it was 19.8%
(clean-clone ``.ci/run`` of 7ff2f8d): the transistors' falling step slowed from
26.4 to 31.8 ns and their rising step sped up from 29.8 to 27.8 ns, while the
model moved by less than 1 ns.

The cause was read from the model bench's own steps at tt rerun with phi1, phi2,
b, X, n1 and vcm saved (copies of its step decks on the cells of 7ff2f8d, command
not recorded). S4 opens when phi1e falls, and S3 closes
about 3 ns later. In that gap S1 turns off, and the wider device's channel charge
pulls the bottom plate down by 200 to 350 mV and X, through Cs, by 130 to 240 mV.
With the loop open, the amplifier answers that move of X. At 0.5 V, n1 fell by
150 mV and the output rose by 100 mV before S3 closed, so the falling step began
from a state in which M6 was nearly cut off. The model started every hold from the
track state with the bottom plate at the sampled level.

The model now starts from the open loop. A block run of the macro from its track
operating point (``benches/model/kick.sp``, one clock edge at each of the three
levels) gives the gap, X's move across it and the bottom plate's move at phi2
rising. The model integrates its amplifier open loop over the gap with that move
of X on the first stage, then shares charge with the kicked bottom plate. At tt
the settling error fell to 14.4% (rising step 31.86 ns against 27.84 ns, falling
step 30.77 ns against 31.75 ns, ``signoff sim signoff/censettle.toml model --corner tt`` at
7134f31, amplifier extracted). The rising step's tail is still slower
in the model, where ``vcm`` falls from 0.77 to 0.19 mV between 28 and 35 ns after
the hold starts, against 0.49 to 0.07 mV on the transistors.

The decompressed sizing (M7 at 907 uA, tail at 407 uA, the 4.48 um trim unit, see
"Decompressed response not at the bounds") moved the row again. In ``signoff run
signoff/censettle.toml`` at a406ad7 (core extracted) the falling
step agrees (27.08 ns against 27.16 ns) and the rising step does not (23.35 ns
against 19.01 ns), 22.9% against the 15% of the specification. With M6 at
422.4 um (``signoff run signoff/censettle.toml`` at 6e04027) it is 16.8%: 24.04 against 20.59 ns
rising, 27.10 against 27.31 ns falling, and the model leaves the band at 24 ns by
0.015 mV. The analysis below was made on a406ad7. The transistors'
rising step at code 8 now sits on the decompressed optimum. Its first extremum
after the slew (+0.77 mV) and a late hump (+0.76 mV near 32 ns) both lie within
0.04 mV of the band's edge, and in the stepped sizings of the decompression search
a change of 0.13 mV in that hump moved the settling time from 19.1 to 33.6 ns.
The model follows the waveform to within about 1 mV, but dips to -1.09 mV at 22 ns
where the transistors read +0.07 mV, so it leaves the band 4.3 ns later. Attempts,
all at tt on the same netlist:

#. The open loop and S1's kick above: 14.4% on the earlier sizing, 22.9% on this
   one.
#. The mirror pole. The mirror's degenerated diode (0.86 mS) with about 2.2 pF on
   its node puts a pole near 61 MHz, inside the loop's band, and the model has
   none. Half of the first stage's current was delayed through that pole in the
   hold and the open loop (an ad-hoc copy of the model of a406ad7, not committed).
   The rising step then overshot by 31 mV and settled in 35.8 ns, 88% from the
   transistors. The likely reason, not checked on the transistors, is that in
   slew the mirror's side cuts off, while a linear lag holds on to the slewing
   current for its whole time constant.
#. The bias line. vbp rises by 3.2 mV during the rising step on the transistors
   and recovers in about 10 ns (a rerun of the model bench's step at tt with vbp
   saved, on a406ad7, command not recorded), which lowers the currents of M5 and M7 together. With a
   coupling of 4 mV per volt of output and 10 ns read off that run, the model
   matched both steps within 1.2%. Taken from a block run as the model requires
   (v(vbp) over the amplifier's output at 10 MHz in the hold deck, 8.8 mV/V and
   15.7 ns at tt), it gave 36.68 ns against 19.01 ns at tt (``signoff sim signoff/censettle.toml
   model --corner tt`` at 54bdbe1) and was taken out again. Its vbp peaked at
   2.7 mV against the transistors' 3.2 mV (an ad-hoc copy of the model, not
   committed), so the line itself is close, but the
   model's output answers vbp through gm5 and gm7 far more strongly than the
   transistors' does. Why was not analysed.

The row stays in ``signoff/pending`` with its best figure on the product, 16.8% at
tt. The next step is the bias line taken from a transient block run of the output
stage, which the third attempt points to.


DC gain at ff, 1.7 V and 125 C after the decompressed sizing (fixed)
--------------------------------------------------------------------

The crossings rerun on the decompressed sizing (``make crossings`` at a406ad7, schematic)
gave a DC gain in hold of 1926 at ff, 1.7 V, 125 C and low passives, against 2122
on the earlier amplifier and the 2000 of the ``dc_gain`` row, which the sign-off
corners meet (2313 at ff_hot, 1.9 V). M6 now carries 907 uA, and M1 keeps only
0.168 V over VDSsat at that crossing. A wider M6 brings n1 down: 422 um gave 2009
and 461 um 2080 in copies of the op deck, but the same copies of the extracted
step at tt moved the rising step's extrema from +0.77 and -0.41 mV to +0.83 and
-0.77 mV and to +1.09 and -1.07 mV. M6 is now 422.4 um (26.4 um fingers, so that
the drawn contacts stay on the grid; 422 um failed licon.2 in both DRC decks). The
op bench at the crossing gives 2009, and 2150 at ff with high passives and 125 C
(the ``op`` bench of ``benches/crossings.toml`` at ff_hot_1v7 and ff_highrc_hot,
6e04027), and the decompressed step at tt keeps +0.91 and -0.74 mV.
The margin at the crossing is 9 V/V.

Kick run too short at ss and 125 C (fixed)
------------------------------------------

The first kick deck ran 8 ns past its clock edge. At ss, 1.7 V and 125 C phi2 rises
later than that, so the model bench stopped with "1 phi1e falls, 0 phi2 rises" at
ss_hot (``signoff sim signoff/censettle.toml model`` at every corner at 7134f31) while the
other corners ran. The reader refused the
run as it should. The deck now runs to 16 ns, which holds both edges at every corner
(the gap is 4.14 ns at ss_hot against 2.46 ns at ff_cold).

Noise estimate without X's charge weight (fixed)
------------------------------------------------

X keeps its charge when S4 opens, so the held output is the bottom plate's
sampled level plus k times the move of X between the sampling instant and the
read, with k = 1 + Cp/Cs. The track run integrated v(b) - v(x), which is k = 1,
and read 133.9 uV at tt and 125 C. The ``noise`` bench now measures k in the same
deck from a held vcm move (10 mV across two sampling instants) and integrates
v(b) - k v(x) through noiseless controlled sources. On the design of 3561552 it
reads 156.5 uV at tt, 147.4 uV at ss and 167.9 uV at ff, all at 125 C, with k of
1.38, 1.35 and 1.42 (``signoff sim signoff/censettle.toml noise --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --at temp=125`` on 17e06a7).

The row was met again in three steps, each run the same way:

#. Source degeneration of the reference diode and of each NMOS sink by 20 kohm of
   ``res_high_po`` (gm R about 2) divides their drain noise by about 9 in power.
   The bias line's share fell from 55 to 27 uV at tt, and the total to 148.8 uV at
   tt and 160.1 uV at ff (21022af). A filter on the sinks' gate line
   (50 kohm with 1 pF) gave only 152.0 and 163.7 uV, and a second vcm plate 156.8
   uV at ff, but the second plate slowed the rising step at tt from 20.58 to
   37.16 ns, so vcm keeps one plate. Even with no bias noise at all, ff stayed
   near 157 uV.
#. The degenerated sinks lost the old mirror's excess current, so M5 and M7 ran
   0.3% low at tt and 0.6% low at ss_hot, and the settling margin at ss_hot fell
   from 6.33 to 5.59 ns. The PMOS diode went from 120 to 119.64 um, which puts the
   amplifier back on its tt currents.
#. Cs of 5.5 pF. The weight falls to 1.30 at ff and the hold loop's feedback
   factor rises. On the bootstrapped sampler (d648a03 with Cs changed) 5 pF read
   150.2 uV at ff and 5.5 pF 145.8 uV; 4.5 pF left the trimmed falling step at
   ss_hot outside the band (next entry). A shorter input pair (L of 0.6 um)
   lowered k to 1.30 as well, but the DC gain fell to 1506 at ff_hot.

Held value remembers a full-scale fall at ss and 125 C (met, cause not isolated)
--------------------------------------------------------------------------------

After the bootstrapped S1 had cut the bottom plate's load, the production trim
froze code 4 for ss_hot, and there the falling step of the ``step`` sequence ended
0.81 to 0.87 mV from the later samples at the same level, so it never entered the
0.8 mV band (``signoff sim signoff/censettle.toml trim --corner ss_hot`` on
f330910). The error is memory of the previous sample, not slow settling: the held
value is flat over the last 10 ns of the hold. X's offset at the sampling instant
differs from its offset after a small move by about 0.6 mV, and the held value by
about 0.75 mV, with a sign that changes with the code (-0.74 mV at code 4 and
+0.85 mV at code 8 on a variant with 5.5 pF of Cs and 4% less amplifier current).
vbp at the sampling instant was 0.9 mV lower in that probed rerun of the trim's
step deck, so the bias line's recovery after the output's move is the likely
carrier; this was not isolated further. That falling step follows the 250 ns hold
of its reference sample, but a full-scale fall after a normal period remembers as
much: ``memory_mv`` reads 0.748 mV at ss_hot and code 8 once its falling pair was
moved onto such a fall (``signoff sim signoff/censettle.toml step --corner
tt,ss_hot`` on 796dd16).

Cs of 5.5 pF at the unchanged amplifier current puts the residual inside the band
at ss_hot: the trimmed code 4 settles with 12.25 ns to spare on a variant of
d648a03 with that Cs. Lowering the amplifier's current by 4 and 8% (PMOS diode at
125 and 130 um) saved 99 and 184 uW at tt and met noise, but left code 4 and code
5 at ss_hot outside the band, so the current was kept. The ``memory_mv`` figure of
``step`` reports the effect at every corner.

Clock generator timing after S1 was resized (fixed)
---------------------------------------------------

When S1 went from 400/1600 um to 1600/600 um (n/p), the phi1 and phi1b drivers kept
their sizes. The ``clkgen_timing`` bench showed phi1 and phi1b skewed by 0.72 to
1.16 ns against 0.15 ns, phi1e leading phi1 by up to 2.09 ns against 1.5 ns, and a
hold window of 43.81 ns at ss_hot against 44 ns, but no row reads that bench and no
run recorded it (``signoff sim benches/crossings.toml clkgen_timing`` on 3561552
with the five locked corners). The drivers were sized to their charge per edge and
the cross-coupled ties removed (8eb84e4). The bootstrapped S1 then left phi1 with
a light load, it switched in 80 ps, and phi1e's lead fell to 0.444 ns at ff_cold.
phi1's path is now the size of phi1e's and its lead stages are 0.45 um long, which
gives 0.563 to 1.114 ns over the locked corners and the crossings (4ea448f).

S1 limits SFDR when cold (fixed)
--------------------------------

At ss, 1.7 V and -40 C the 1600 um S1 driven by phi1 reached 204 ohm near 1.0 V,
and the held sine near Nyquist read 44.0 dB on transistors and 44.1 dB in the
model. S1's n gate is now bootstrapped from a 2 pF MIM capacitor charged to vdd in
hold, so a 200 um device gives 3.9 to 4.3 ohm over 0.5 to 1.3 V at that corner, and
the p device is 50 um. With Cs at 4 pF the model read 79.0 to 85.6 dB at the five
corners, and ``make sine`` 79.9, 73.9 and 79.5 dB at tt, ss_hot and ss_cold
(f330910). Three things went wrong on the way:

- The model's switch run was a DC sweep, where the bootstrapped gate has no state.
  It is now a short transient a level from the hold state. The kick run and the
  noise deck's track operating point needed the same care: the kick run now
  clocks a hold and a full track phase before its edge, and the noise deck holds
  the bootstrap's top plate through a noiseless 1 Gohm.
- Released together with phi1, the bootstrap's bottom plate was pulled 0.5 V below
  vss by the charge that S1's gate takes before the level switch turns on. A short
  delay inside the sampler now releases it only after that switch conducts.
- The narrow S1 p device of the old planted fault no longer moves SFDR beside a
  4 ohm n device, so the fault now draws the bootstrap's p devices in the n-well at
  vdd. Their junctions clamp the top plate, and the model reads 57.1 dB at ss_hot.

The edges still overshoot for a fraction of a nanosecond: xprotect's drain-source
voltage reaches 1.87 V at ss, 1.7 V and -40 C, and xon's gate-source voltage up to
2.03 V at ff and 125 C, because the bottom plate dips at the start of track.

Decompressed response at the mid code after Cs of 5.5 pF
--------------------------------------------------------

With the bootstrapped S1 and Cs at 4 pF the rising step at tt and code 8 overshot
once by +0.44 mV and approached slowly (27.06 ns). With Cs at 5.5 pF the hold loop
is faster and the same step rings to +1.10 and -1.58 mV after the slew, outside
the 0.8 mV bounds, yet settles in 24.79 ns, and the trim still freezes code 8 at tt
(``signoff run signoff/censettle.toml`` of 0d8234a). Three trim units were tried to
put both extrema on the bounds, each by ``signoff sim signoff/censettle.toml step
--corner tt`` on 0d8234a with the unit changed in ``cells/rtrim.sp`` and
``layout/core.py``:

#. 4.59 um (Rz at code 8 up by 2.5%): -0.32 and -2.61 mV, 25.59 ns.
#. 4.70 um (up by 5%): +0.37 mV and no second extremum, 26.21 ns.
#. 4.92 um (up by 10%): +0.25 mV and no second extremum, 27.46 ns.

Each is slower than the 4.48 um unit, so the unit was kept. Five more single
changes, run the same way, kept the second extremum at -1.14 mV or below whenever
the first came near the upper bound:

.. list-table:: Rising step at tt, code 8, one change at a time on 0d8234a
   :header-rows: 1

   * - Change
     - First, second extremum (mV)
     - Settling (ns)
   * - none
     - +1.10, -1.58
     - 24.79
   * - trim unit 4.43 um
     - +1.74, -1.14
     - 24.24
   * - trim unit 4.53 um
     - +0.45, -2.04
     - 25.19
   * - PMOS diode 121.5 um (1.5% less amplifier current)
     - +1.25, -1.35
     - 24.86
   * - PMOS diode 118 um (1.4% more)
     - +0.95, -1.80
     - 24.70
   * - Cs 5.4 pF
     - +0.75, -1.67
     - 24.89
   * - five vbp plates instead of six
     - +1.23, -1.40
     - 24.53

None changes the settling by more than 0.6 ns, so the design was left as it is. Between 4.48 and
4.59 um the first extremum changes sign, so the large-signal step at this sizing
does not pass through the textbook shape with both extrema on the bounds. The
fitted model of the hold loop is the tool to find out why.

Fitted model slower than the transistors on the rising step
-----------------------------------------------------------

The first model fitted to the hold loop matched the transistors' loop gain within
0.1 dB and 1 degree at tt, yet there its rising step settled in 37 ns against
24.8 ns, with a 34 mV overshoot that the transistors do not show (``signoff sim
signoff/censettle.toml model --corner tt`` on a working copy before f5de064,
commit not recorded). Two
faults were found by stepping the model from the transistors' own node voltages
(n1, Cc, the output, vcm, M4's source and the tail node, read from a copy of the
model bench's rising-step deck at tt with the inner nodes saved; commit not
recorded, design of 3a2b936). The mirror's diode had been put on the side of
the pair that drives n1 directly, so the rising step, which turns M2 fully on, was
modelled as the mirror cutting off. And the tail node drew the pair's common-mode
current from a linear law, gm1 (2 vtail - error), which in slew, with M1 off, asked
for 190 uA that the transistors never carry. The diode now sits behind M2, whose
gate is X, and each side of the pair is a device on the tail node, which turns off
exponentially below its quiescent point and carries the tail current less both
sides on its own capacitance. The rising step then followed the transistors within
25 mV over the whole slew.

Loop fit caught on the phase above five times the crossover
-----------------------------------------------------------

Fitted over the whole sweep, the loop at ss_cold and 0.9 V crossed over 6.6% below
the transistors, while both other levels agreed within 1.4% (``signoff sim
signoff/censettle.toml model`` at the five corners on the model of f5de064). At that level the
transistors' phase falls 20 to 40 degrees further between 300 MHz and 1 GHz than at
either end of the range, from a pole that the model does not carry, and the fit gave
up crossover accuracy to follow it. The fit now uses the points below five times the
crossover (above them the loop gain is more than 14 dB below unity) and sets out from four mirror
and tail starts, and every level of every corner crosses over within 0.6%.

Model agreement missed after the fit (open)
-------------------------------------------

With the loop fitted within 0.6% of the transistors' crossover at every corner, the
model's rising step at tt settles in 29.25 ns against 24.79 ns (18.0%, limit 15%).
Its late hump peaks at +0.803 mV at 29 ns, 0.003 mV over the band, against +0.57 mV
on transistors, and it follows the vcm pin, which reads 0.96 mV at 28 ns against
0.53 mV. Three attempts on this model are recorded: the fitted loop with a linear
tail node (42.8%, above), the tail node as devices (18.0%, the design as it stands),
and vcm kicked from the model's tail node rather than from X, which follows the
transistors' path through M1's gate (47.8% in a trial on the hold data of a
``model`` run at tt, commit not recorded, because
the kick then arrives with the tail's lag). A coupling of 0.8 times its small-signal
value gives 3.5% (the model rerun on the data of the signoff run of 21014ff), but nothing measures a large-signal coupling, so the model keeps
the measured one. The earlier attempts on the estimated model (S1's kick in the
open loop, the mirror pole, the bias line) are above. ``doc/model.rst`` has the
figures of the signoff run of 21014ff.

Amplifier gain short at ff, 1.7 V and 125 C (met since the bias lines split)
----------------------------------------------------------------------------

``make crossings`` at 3a2b936 reads the amplifier's own DC gain as 1939 at the
crossing of ff, 1.7 V, 125 C and low passives, against the 2000 of the ``ota``
configuration's row (1938.6 with the extracted amplifier). M1 keeps 0.281 V of VSD
against 0.111 V of VDSsat, and its gds of 125 uS dominates n1. At 1.7 V the tail
sits 0.03 V lower, and M7's gds rises from 29 to 36 uS. The in-macro ``op`` row
still reads 2015 at its worst crossing. No fix has been made yet, because any
change to M1, M6 or M7 moves the decompressed step and needs the compensation
sized again. The stand-alone deck also ran M5 and M7 5 to 6% above their currents in
the macro, because its 100 uA diode sat at 0.89 uA/um. Since the bias lines were
split, the deck takes each line from its own diode at the macro's 0.83 uA/um, and
the extracted amplifier reads 2022 there (``signoff sim signoff/ota.toml ota_dc
--corner ff_cold --at vdd=1.7 --at temp=125 -j 1`` on 6fd8239), 1% over the row.

Noise bench without a figure at ff, high passives and -40 C (open)
------------------------------------------------------------------

At that crossing ngspice returns a NaN drain-current noise term for the sampler's
``xdischarge`` device, which conducts with no voltage across it in hold. The bench
refuses the term, as it must, so the crossing has no noise figure. It is on the
pending list. The noise row at 125 C is not affected.

Held output short of its own final value at ss and 125 C (fixed)
----------------------------------------------------------------

Read against the final value of the same step (its own hold stretched with the
clock paused), the rising step at ss_hot and the frozen code 4 was still 0.97 mV
high when phi2e fell and never entered the band. The ``step`` and ``trim`` benches
had read it against a later sample's stretched hold, which follows the opposite
history and sat about 1 mV higher, so the tail was hidden (fixed in the benches at
f8c353b). The trims and probes below are transients of that own-step sequence at
ss_hot and code 4 with the extracted amplifier of ea23081, from a script outside
the repository (command not recorded), unless a run is named.

The cause was the shared bias line ``vbp`` of M5 and M7. M7's Cgd and 69 fF of drawn
wiring coupled every output step into it, and the 100 uA diode with 7.7 pF of MIM
and 7.6 pF of gates brought it back with a time constant of about 14 ns, so it was
still 1.1 mV high at the read. The tail current followed the line, moving the pair's
VSG and X's charge, and M7's current followed it into the output. With M7's gate on
an ideal source the same step read +0.04 mV and settled at 29.6 ns. The track phase
kicks the line the other way when the output returns to vcm, which is the memory
of a full-scale move noted above.

#. More or less MIM on the shared line: 0, 2, 4, 6 and 12 plates read +0.93, +1.01,
   +1.01, +0.97 and +0.81 mV. A smaller line capacitance recovers sooner but takes a
   larger kick, and 20 plates had not settled from start-up by the step.
#. A buffered line: the master device on 20 uA and an 80 uA follower driving the
   gates. With a PMOS follower the line moved 28 mV from its operating point and
   rang, and at ss, 1.7 V and -40 C the line sits at 0.44 V, too low for it. With an
   NMOS follower the loop needed 0.5 to 2 pF on its inner node to be stable, and it
   then recovered more slowly than the diode (-0.82 and -0.90 mV).
#. Separate lines (kept). M5 has its own 20 uA diode on ``vbp5``, which no output
   step reaches, and M7 an 80 uA diode with eight MIM plates on ``vbp7``. Twelve
   plates read better (+0.33 mV with the drawn coupling taken out) but left the line
   1.8 mV from its operating point at the first read after start-up. The layout
   contacts M7's gate bar on the vdd side, which took the coupling between the line
   and vout from 69.3 to 62.2 fF. About 57 fF of that was M7's own drain columns
   beside its gate fingers, so those columns are now 1.2 um wide with sparse contact
   pads and a thin metal-1 line, which leaves 23.8 fF for 0.28 pF more drain
   junction on vout. At ss_hot and code 6 the read error went from +0.51 to +0.40 mV.

With all eight plates on vdd the line rose with the supply ramp, and the 80 uA sinks
had to pull it down through 1.26 V at ss, 1.7 V and -40 C. The ``startup`` row read
-100 ns there, with the held output settled only at 600 ns (``signoff run
signoff/censettle.toml`` at c5130ac). Six and seven plates on vdd met it with 0 ns
but cost 9 and 7 ns of settling margin at ss_hot. Four plates now go to vss, so the
line starts near mid-supply: the same row reads 100 ns at ss_cold and tt, and the
settling at ss_hot is unchanged (``signoff sim signoff/censettle.toml startup`` on
copies of c5130ac, and the own-step transient above).

``signoff sim signoff/censettle.toml trim`` on 50da14f freezes code 6 at ss_hot
with 13.22 ns of margin, +0.51 mV at the read and 4.94 ns faster than code 8, and
code 9 at tt with 21.45 ns of margin and +0.39 mV.

Model agreement after the bias lines split (open)
-------------------------------------------------

With the tail and the load on separate lines, ``model_agreement`` reads 24.94% at tt
against the 17.97% of 21014ff (``signoff run signoff/censettle.toml`` at 65db7c5).
The loop still fits within 0.49% of crossover and 0.24 degrees of phase margin, but
the transistors' rising step at code 8 now overshoots by 14.3 mV at the end of the
slew and returns from above in 30.04 ns, while the model settles in 22.55 ns. The
shared line's kick may have cut M7's current in the rising slew and so damped the
overshoot, but this was not checked. No change to the model has been tried for it
yet.

Device stress in the sampler understated (open)
-----------------------------------------------

The datasheet, the README and the sampler's comment said that the bootstrap's edges
overshoot the supply by up to 0.13 V for a fraction of a nanosecond. That sentence
came from probing the bootstrap's own devices (xprotect at ss, 1.7 V and -40 C, and
xon at ff and 125 C, above). The release delay added in the same change was not
probed at ff and 1.9 V, and its internal nodes go beyond the rails there: they
overshoot vdd at phi1 edges, and one floats below vss through the hold. The
sentence is replaced by one that gives no figure, and the missing check is the
``device_stress`` row of the pending list. No bench bounds device voltages yet, and
no change to the circuit has been tried.
