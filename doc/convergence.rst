Convergence and tolerance
=========================

The whole-circuit transients run with gear integration, reltol 1e-5, vntol
1e-8 and a maximum time step of 100 ps (``.tran 0.1n {tstop} 0 100p`` in
``benches/step.sp`` and ``benches/inl.sp``). The trim search steps the macro
through the same deck, so it inherits these settings. We check that they do not
move the figures by running each deck again with a finer step or a tighter
reltol and nothing else changed.

``censettle/tolerance.py`` runs the bench once through signoff at tt, copies
the run (header, cells, stimulus), changes the ``.tran`` step or the reltol of
the ``.options`` line, runs ngspice on the copy and passes it through the same
post-processing. It prints both sets of figures and the CPU time of one clock
period. The ``step`` bench comes from ``signoff/censettle.toml``, so the
amplifier, Rz and Cc are extracted as in sign-off. The ``inl`` bench signs off
as a trim search followed by the sequence, so its deck at code 8 is taken from
``benches/crossings.toml`` and is schematic.

These runs predate the separate bias lines of the tail and the load and have not
been repeated since. Every run below is on 3a2b936 at tt, one ngspice thread a run, with at most two
runs side by side.

Maximum step
------------

``make convergence`` reruns both decks at 50 and 100 ps. Because the decks'
own step is 100 ps, the 100 ps rerun repeats the bench and gives every figure
unchanged, which shows that the copy is faithful. The 50 ps rerun is the check.
We also ran the decks at 20 ps::

    python3 -m censettle.tolerance --maxstep 20p --out build/convergence_20p

================================  =========  =========  =========  =========
Figure                            100 ps     50 ps      20 ps      Row limit
================================  =========  =========  =========  =========
``step`` held error (mV)          2.602      2.602      2.602      10
``step`` settling margin (ns)     21.37      21.38      21.38      0 or more
``step`` rising settling (ns)     24.79      24.79      24.79
``step`` falling settling (ns)    22.52      22.52      22.52
``step`` first extremum (mV)      +1.095     +1.073     +1.067
``step`` second extremum (mV)     -1.582     -1.582     -1.583
``step`` memory (mV)              +0.2968    +0.2967    +0.2967
``step`` power (mW)               2.641      2.641      2.641      2.7
``inl`` INL, code 8 (mV)          0.03205    0.03196    0.03155    0.4
``inl`` offset (mV)               2.178      2.178      2.178
``step`` CPU a period (s)         5.9        9.0        13.1
``inl`` CPU a period (s)          4.9        6.2        8.7
================================  =========  =========  =========  =========

Tolerance
---------

``make tolerance`` reruns both decks at reltol 1e-6 with the 100 ps step.

================================  ===========  ===========  =========
Figure                            reltol 1e-5  reltol 1e-6  Row limit
================================  ===========  ===========  =========
``step`` held error (mV)          2.602        2.602        10
``step`` settling margin (ns)     21.37        21.37        0 or more
``step`` first extremum (mV)      +1.095       +1.094
``step`` second extremum (mV)     -1.582       -1.582
``step`` memory (mV)              +0.2968      +0.2969
``step`` power (mW)               2.641        2.641        2.7
``inl`` INL, code 8 (mV)          0.03205      0.03181      0.4
``inl`` offset (mV)               2.178        2.179
``step`` CPU a period (s)         4.9          7.2
``inl`` CPU a period (s)          3.3          6.5
================================  ===========  ===========  =========

The CPU time of the bench's own run is read through signoff, and that of each
rerun from the ngspice process alone. The 50 and 100 ps reruns ran side by side,
the others alone. The machine was shared with other runs, so the same ``step``
deck took between 4.9 and 5.9 s a period through signoff in the three runs.

Adequacy
--------

The 100 ps step and reltol 1e-5 are adequate for every row, and we keep them.

- At 20 ps the settling margin moves by 0.01 ns of its 21.37 ns, INL by
  0.0005 mV against the 0.4 mV limit and the memory by 0.0001 mV. The held
  error, the settling times and the power do not move.
- At reltol 1e-6 nothing moves by more than 0.001 mV, and INL by 0.00024 mV.
- The one figure that follows the step is the first extremum after the rising
  slew: 1.095 mV at 100 ps, 1.073 mV at 50 ps and 1.067 mV at 20 ps, so the
  bench reads it about 0.03 mV high. The trim judges the first two extrema
  against the 0.8 mV bounds through the same deck. A code whose first extremum
  lies within 0.03 mV of a bound can therefore be judged otherwise than at a
  finer step, while the settling time that the rows read does not change.
- A 20 ps step costs 2.2 times the CPU of 100 ps in ``step`` and 1.8 times in
  ``inl``, which the trim search and the sign-off run would pay at every
  corner.
