Nulling resistor trim law
=========================

The nulling resistor ``rtrim`` is a reciprocal law built from 22 identical
``res_high_po`` units (w=1.41 um, l=4.48 um). Four binary branches of 8, 4, 2
and 1 units in series are placed in parallel with a fixed branch made of strings
of 1, 2 and 4 units. A branch is switched in when its code bit is 0, so the
conductance falls by one eighth of a unit's for every code and the resistance is

    R(code) = 8 Ru / (29 - code)

where Ru is one unit together with its share of switch. Code 8 gives 8/21 of
Ru, code 0 gives 0.724 of code 8 and code 15 gives 1.50 of code 8.

Every branch, the fixed one too, ends in a transmission gate whose width is
scaled to the branch conductance (24 um of ``nfet_01v8_lvt`` and 12 um of
``pfet_01v8`` for one unit). A switch then takes the same share of every branch,
so a corner that moves the switches moves every code alike. The code inverters
are static and sit inside the cell.

Length and the optimum
----------------------

Code 8 of the law follows the unit length almost linearly:

    R(8) = 145 ohm + 87.8 ohm/um x l

from runs at l=4.90 um (575.5 ohm) and l=4.74 um (561.4 ohm), both at tt on the
schematic with the terminals at 0.87 V. These runs and the mismatch and temperature
runs below were made while abce2f5 was prepared, before its testbenches moved the
terminals to 0.75 V, and their commit was not recorded.
The 145 ohm covers the contact heads and the switches. A change of the optimum
is followed by the one length, and the ratios stay as they are.

With the amplifier of the headroom window, drawn and extracted, the production
trim at tt picked code 11 of the 4.74 um law (29.2 ns against 44.0 ns at code 8,
``signoff sim signoff/censettle.toml trim --corner tt`` on the extracted amplifier
before 0607e0a, commit not recorded). The unit was lengthened to 5.78 um, so that code 8 now gives
the resistance of that code 11: 641 ohm at tt on the extraction (``signoff run
signoff/rtrim.toml``, 531 ohm at ff_cold and 786 ohm at ss_hot). The decompressed
sizing then asked for 0.775 of that resistance at tt, and the unit is now 4.48 um:
527 ohm at code 8 at tt on the extraction, 436 ohm at ff_cold and 649 ohm at
ss_hot (``signoff run signoff/rtrim.toml`` at a406ad7, and the cell and its
configuration are unchanged since). With
each step read against its own final value and the bias lines of the tail and the
load separate, the production trim freezes code 9 at tt, one step above code 8
(``signoff sim signoff/censettle.toml trim --corner tt`` at 50da14f), and the range
spans 0.724 to 1.50 of code 8. The table below is of the 4.74 um law; every
resistance scales by about 0.96 and the steps stay as they are.

Law at tt
---------

From ``signoff sim signoff/rtrim.toml rtrim_codes --corner tt,ss_hot,ff_cold --schematic``
at abce2f5 (schematic, 10 mV across at 0.75 V, the n1 level of the amplifier in hold
at the time, 1.8 V, 27 C):

====  ==========  =============
Code  R (ohm)     Step (%)
====  ==========  =============
0     397.0
1     411.1       3.56
2     426.4       3.71
3     442.7       3.83
4     460.5       4.01
5     479.6       4.15
6     500.5       4.36
7     523.2       4.53
8     548.2       4.78
9     575.6       4.99
10    606.0       5.28
11    639.5       5.54
12    677.2       5.90
13    719.5       6.23
14    767.5       6.68
15    822.2       7.12
====  ==========  =============

The steps run from 3.6 to 7.1%. At ss_hot and ff_cold every step stays within
0.01 points of these, while code 8 reads 674.2 and 453.8 ohm (same run).
With the terminals at 0.87 V, the n1 level of the earlier amplifier, code 8 read
561.4 ohm at tt (the run above whose commit was not recorded): the switches conduct
better at the lower level.

Equal ratios centred on code 8 would need 5.8% a step, because code 15 must
reach 1.48 of code 8 in seven steps. A law whose bits switch only parallel
branches has steps that grow with code, and its top step cannot fall below
6.9% while the law spans 0.73 to 1.48. Series segments switched by the same
bits could flatten the steps to about 5.6 to 6.5%, but they must be 2 to 8% of
code 8 while the lightest parallel branch is about 25 times code 8. That needs
a range of about 1000 to 1 in units of one length, far past a hand-drawn array,
and series switches large enough for such small segments were already found to
load the compensation node.

Mismatch
--------

``censettle/rtrim_mismatch.py`` runs the resistance-against-code testbench with
the kit's device mismatch switched on (``MC_MM_SWITCH=1``) for seeds 1 to 20.
The seed is set with ``.option seed`` in the deck. ``set rndseed`` in a start-up
file did not repeat its draw in ngspice 45 with this kit.

=======  ==============  ==============  ============
Corner   Min step (%)    Max step (%)    R(8) sigma
=======  ==============  ==============  ============
tt       3.50            7.20            0.52%
ss_hot   3.49            7.22            0.47%
ff_cold  3.51            7.21            0.56%
=======  ==============  ==============  ============

From ``signoff sim signoff/rtrim.toml rtrim_mismatch --corner tt,ss_hot,ff_cold
--schematic`` in the same state as the 0.87 V runs above, commit not recorded. The law stays
monotonic with every seed,
and at every corner the smallest step is that from code 0 to code 1.

Temperature
-----------

The amplifier's gm6 falls about 20% from 27 to 125 C and rises about 23% from
27 to -40 C, so an Rz that tracks 1/gm6 would rise 25% hot and fall 19% cold.
Code 8 moves much less (``signoff sim signoff/rtrim.toml rtrim_r --corner
tt,ss_hot,ff_cold --schematic --at temp=-40,27,125`` with the terminals at 0.87 V,
commit not recorded):

=======  ==========  ==========  ===========  ==================
Corner   -40 C       27 C        125 C        R(125) / R(-40)
=======  ==========  ==========  ===========  ==================
tt       542.6       561.4       596.8        1.100
ss_hot   711.1       700.6       720.9        1.014
ff_cold  457.9       473.6       503.7        1.100
=======  ==========  ==========  ===========  ==================

At tt the move is -3.4% cold and +6.3% hot, against the ideal ratio of about
1.54. At ss with 1.7 V the switches lose gate drive when cold, which cancels
the units' own coefficient.

We looked at a fixed series part of another material with a larger
coefficient. Each element was simulated alone at the n1 level over the same
temperatures (decks of their own, schematic, tt, 1.8 V, command and commit not
recorded):

=============================================  =========  =========  ==========================
Element                                        -40 C      125 C      Share of R(8) for half way
=============================================  =========  =========  ==========================
``rtrim`` code 8                               -3.4%      +6.3%
``res_high_po`` unit                           -2.4%      +5.2%
``res_generic_nd``                             -9.2%      +14.6%     more than all of it
``res_generic_pd``                             -0.5%      +21.5%     erratic, not usable
``res_generic_m1`` (w=0.14 um)                 -21.2%     +31.5%     33%
always-on ``nfet_01v8_lvt``, gate at vdd       -16.8%     +27.9%     44%
=============================================  =========  =========  ==========================

Half way means -9.3% cold and +12.5% hot. The costs are:

- ``res_generic_nd`` cannot get there even as the whole resistor, because its
  coefficient is about half of what is needed.
- Metal 1 would need about 190 ohm of fixed series resistance, some 1100
  squares. A fixed part of 33% of code 8 spreads the law's steps to 2.2 to
  10.9%, and metal 1 moves by +53 and -32% over the resistor corners, which the
  trim range would have to cover as well.
- An always-on MOS part tracks M6 over process, but it moves 79% between 1.8
  and 1.7 V at the n1 level, so a 44% share would move Rz by about 35% with
  supply.

None of these brings the 27 to 125 C and 27 to -40 C moves half way without
hurting the law, so ``rtrim`` stays pure ``res_high_po``. Temperature must then
be taken by the bias, with currents whose temperature dependence offsets the
mobility of M6.

Supply
------

The switches are near threshold at the n1 level. At tt, code 8 reads 592.3,
561.4 and 550.1 ohm at 1.7, 1.8 and 1.9 V, and at ss_hot's models and 27 C it
reads 700.6 and 640.7 ohm at 1.7 and 1.8 V (the same element runs, schematic). The
ratios hold, but a code frozen at 1.8 V sees Rz move with supply by up to 9%.
Wider switches would reduce this at the cost of capacitance on the compensation
path.
