Mismatch of settling and INL
============================

The production trim freezes one code for each part, so device mismatch can
move both the code that a part gets and what that code does at the corner. We
simulate ten dies at ss_hot, one for each seed of the kit's device mismatch
(seeds 1 to 10). A die's header is the corner's with ``MC_MM_SWITCH=1`` and
``.option seed`` set to its seed, and the production trim's header is made from
that same header at 27 C and 1.8 V, so the code is searched on the die that is
then run at the corner. The search is the ``trim`` bench's own (at most six
transients of the trim stimulus from code 8). At the frozen code the step deck
runs at the corner, as in ``trim``, and gives the worse settling of the rising
and falling full-scale steps and the smaller margin before the hold ends. The
INL sequence then runs at the same code, as in ``inl``. The settling and INL
limits are read from the specification's settling and INL rows.

A seed whose run fails (an ngspice error, or a step that never settles) stays
in the table with its reason and counts as a miss of both rows. Its figures
are left out of the spread, and the bench exits non-zero.

Running it
----------

``make mismatch`` runs the ``mismatch`` bench of ``benches/mismatch.toml`` at
ss_hot into ``build/mismatch``, with the amplifier from its merged extraction and
``rtrim`` and ``ccomp`` extracted by Magic, as the sign-off rows see them. Three dies
are simulated at a time, each in its own folder (``seed1`` to ``seed10``) with one
ngspice thread. The per-seed table is written as ``mismatch.csv`` in the run folder
(``build/mismatch/spec/mismatch/ss_hot``). A recorded table is printed again with
its spread by::

    python3 -m censettle.benches.mismatch --summary PATH/mismatch.csv

The same bench in ``benches/crossings.toml`` simulates every cell as a schematic.

Schematic
---------

``make mismatch`` at commit 164217a, when the target ran the bench of
``benches/crossings.toml``, ss_hot, schematic (every cell, the amplifier included),
about 22 minutes on three cores. Limits: settling margin 0 ns or more, INL 0.4 mV or less.

======  ======  ===============  ==================  =========  ========
Seed    Code    Settling (ns)    Margin (ns)         INL (mV)   Status
======  ======  ===============  ==================  =========  ========
1       2       31.195           13.707              0.1166     pass
2       1       35.579           9.274               0.1227     pass
3       2       30.081           14.793              0.1247     pass
4       1       34.670           10.147              0.1278     pass
5       2       29.511           15.389              0.1249     pass
6       2       31.451           13.497              0.1291     pass
7       2       29.339           15.553              0.1290     pass
8       2       32.186           12.669              0.1199     pass
9       2       31.918           12.949              0.1216     pass
10      2       30.851           14.034              0.1272     pass
======  ======  ===============  ==================  =========  ========

==================  ========  ========  ========  ========
Figure              Min       Max       Mean      Sigma
==================  ========  ========  ========  ========
Code                1         2         1.8       0.42
Settling (ns)       29.34     35.58     31.68     2.06
Margin (ns)         9.274     15.55     13.20     2.081
INL (mV)            0.1166    0.1291    0.1244    0.0041
==================  ========  ========  ========  ========

Every seed ran, and no seed misses the settling or the INL row. Sigma is the
sample deviation over the ten seeds.

For comparison, the same schematic without mismatch gives code 2, 30.25 ns of
settling, 14.64 ns of margin and 0.125 mV of INL (``signoff sim
signoff/censettle.toml trim --corner ss_hot --schematic`` and the same with
``inl``, at 164217a).

- The search tried codes 8, 7, 5, 1, 3 and 2 on every die, so mismatch never
  changed its path, only the final choice between codes 1 and 2.
- Dies 2 and 4 froze code 1. At 27 C and 1.8 V their code 2 settled in 25.39
  and 25.89 ns against 24.94 and 24.14 ns for code 1. Code 2 settled in 24.8 to
  25.9 ns on dies 1, 2 and 4 and in 20.0 to 21.5 ns on the other seven. These
  times are read from the search's own transients in the run folder with the
  trim's settling measure.
- At ss_hot the two dies at code 1 settle 2.5 to 6.2 ns later than the dies at
  code 2 and keep 9.3 and 10.1 ns of margin, against 12.7 to 15.6 ns for the
  rest. A one-code move of the production trim therefore costs a few
  nanoseconds at this corner, and the margin covers it.
- INL spreads by 4 uV of sigma around 0.124 mV, far inside the limit.

Extracted core
--------------

The same bench with the drawn cells as the sign-off rows see them (the amplifier
from its merged extraction, ``rtrim`` and ``ccomp`` extracted by Magic, the other
cells schematic), with the tail and the load on separate bias lines and every step
read against its own stretched hold: ``signoff sim benches/mismatch.toml mismatch
--corner ss_hot``, the command of ``make mismatch``, at c5130ac. It took about 30
minutes on three cores shared with other runs.

======  ======  ===============  ==================  =========  ========
Seed    Code    Settling (ns)    Margin (ns)         INL (mV)   Status
======  ======  ===============  ==================  =========  ========
1       5       38.349           6.587               0.2495     pass
2       5       29.713           15.178              0.2303     pass
3       5       31.484           13.343              0.2401     pass
4       6       30.585           14.247              0.2070     pass
5       5       28.634           16.272              0.2233     pass
6       6       27.819           16.944              0.2168     pass
7       6       31.356           13.446              0.1757     pass
8       5       31.727           13.176              0.2299     pass
9       6       31.058           13.692              0.2003     pass
10      5       29.995           14.840              0.2425     pass
======  ======  ===============  ==================  =========  ========

==================  ========  ========  ========  ========
Figure              Min       Max       Mean      Sigma
==================  ========  ========  ========  ========
Code                5         6         5.4       0.52
Settling (ns)       27.82     38.35     31.07     2.856
Margin (ns)         6.587     16.94     13.77     2.827
INL (mV)            0.1757    0.2495    0.2215    0.0224
==================  ========  ========  ========  ========

Every die meets both rows. Six dies froze code 5, the code of ss_hot without
mismatch, and four froze code 6. Die 1 keeps the least margin, 6.59 ns at code 5,
and the others keep 13.2 to 16.9 ns. INL is at most 0.250 mV. On the shared bias
line of 4976e72, read against a later sample's stretched hold, every die had
frozen code 4 with 9.1 to 13.7 ns of margin and 0.311 to 0.330 mV of INL.

Not covered
-----------

- Only ss_hot was run. The loop phase margins and the gain over code 8 were not
  taken under mismatch.
- Ten dies show the spread but not its tails. The smallest margin seen is 6.59 ns
  and the largest INL 0.250 mV.
