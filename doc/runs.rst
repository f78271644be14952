Recorded runs
=============

Every figure in the README and in ``doc/`` names its run by commit and command.
Where a note was written without its commit, the commit was read from the history:
the last commit before the note, or before the change that the run led to, that
touched the cells, the netlists, the testbenches or the scripts. Where even that
does not fix the design that was run (a copy with a device changed, an ad-hoc
deck), the note says that the commit or the command was not recorded.

Sign-off runs
-------------

The amplifier, the nulling resistor and Cc are simulated from their extraction
(Magic, capacitance only, the amplifier's fingers merged by ``layout/merge.py``),
and the sampler, the clock generator and the bias are schematics with estimated
wire loads. signoff labels such a mixed run "schematic".

.. list-table::
   :header-rows: 1

   * - Commit
     - Command
     - Result
   * - d5c9d7a
     - ``.ci/run`` in a clean clone beside ``../shared``, empty HOME, ``CI=true``,
       8 cores
     - Green in 1468 s. 488 tests passed. censettle ended SIGNOFF OPEN with
       ``model_agreement`` its only open row (24.94%, on the pending list) and both
       faults caught; its rows took 1157 s. ota, rtrim and ccomp ended SIGNOFF PASS.
       In a clone with nothing beside it, ``signoff run signoff/ccomp.toml`` alone
       passed with the lock check N/A.
   * - 65db7c5
     - ``signoff run signoff/censettle.toml``, 8 cores shared with ``make settling``
     - SIGNOFF OPEN: 21 of 22 rows met, ``model_agreement`` open at 24.94% (on the
       pending list), both faults caught (197 s); the rows took 1957 s. The README's
       results table, ``doc/results.rst`` and the datasheet's plots are from this run.
   * - c5130ac
     - ``signoff run signoff/censettle.toml``, 8 cores shared with ``make mismatch``
     - SIGNOFF FAIL: ``startup`` read -100 ns at ss_cold with all of ``vbp7``'s
       plates on vdd (fixed at 65db7c5), ``model_agreement`` 25.1%.
   * - c58ca37
     - ``.ci/run`` in a clean clone beside ``../shared``, empty HOME, ``CI=true``,
       8 cores
     - Green in 1490 s. 453 tests passed. censettle ended SIGNOFF OPEN, with
       ``model_agreement`` its only open row (on the pending list), and both faults
       caught (231 s); its rows took 1126 s. ota, rtrim and ccomp ended SIGNOFF
       PASS. Every figure equals the run of 21014ff. ``doc/results.rst`` and the
       datasheet's plots are from this run.
   * - 21014ff
     - ``signoff run`` of ``signoff/censettle.toml``, ``ota``, ``rtrim`` and
       ``ccomp``, 8 cores shared with other runs
     - censettle met 20 of 21 rows and failed ``model_agreement`` (17.97% at tt),
       which was not yet on the pending list; both faults were caught. ota, rtrim
       and ccomp ended SIGNOFF PASS. The censettle rows took 1894 s. The README's
       results table and ``doc/model.rst`` are from this run. The model is fitted
       to the transistors' loop from this commit on.
   * - 06a7066
     - ``.ci/run`` in a clean clone beside ``../shared``, empty HOME, ``CI=true``,
       8 cores
     - Green in 1422 s. 378 tests passed, and censettle, ota, rtrim and ccomp each
       ended SIGNOFF PASS. The censettle rows took 1085 s and its faults 219 s.
   * - 6ffd63c
     - ``.ci/run`` in a clean clone, as above
     - Green in 1465 s with the same verdicts
   * - 0d8234a
     - ``signoff run signoff/censettle.toml``, 8 cores
     - SIGNOFF PASS. Every figure equals the run of 06a7066 except ``memory_mv``,
       whose falling pair 796dd16 moved onto a fall after a normal period
   * - not recorded
     - The lock check and ``signoff run signoff/ccomp.toml`` in a clone with nothing
       beside it
     - The lock check reads N/A ("there is no ../shared/lock") and ccomp passes.
       Only those two were run there.

The design changed at 50da14f (separate bias lines for the tail and the load),
6fd8239 (M7's wide drain columns) and 65db7c5 (the load line's plates split between
vdd and vss). From f8c353b on, every step is read against its own stretched hold.

Runs outside CI
---------------

.. list-table::
   :header-rows: 1

   * - Commit
     - Command
     - Result
   * - 65db7c5
     - ``make settling`` (the ``trim`` bench at the twelve supply and temperature
       crossings and the four passive corners, extracted core)
     - ``doc/crossings.rst``.
   * - 6fd8239
     - ``make settling``, the same, before the load line's plates were split
     - The first run of the target: the same codes and margins within 0.1 ns, except
       ff with high passives, which froze code 6.
   * - c5130ac
     - ``make mismatch`` (ss_hot, ten seeds, extracted core)
     - Every die meets the settling and INL rows, codes 5 and 6, margin 6.59 to
       16.94 ns, INL 0.176 to 0.250 mV (``doc/mismatch.rst``).
   * - 6fd8239
     - ``signoff run signoff/ota.toml``, and ``signoff sim signoff/ota.toml ota_dc
       --corner ff_cold --at vdd=1.7 --at temp=125 -j 1``
     - SIGNOFF PASS; the stand-alone gain at ff, 1.7 V and 125 C reads 2022.
   * - 0d8234a
     - ``make sine`` (tt, ss_hot and ss_cold, one corner after another, schematic)
     - SFDR on transistors 78.84, 77.87 and 77.41 dB at codes 5, 2 and 2 of the
       bench's own production search, against 81.91, 79.91 and 80.81 dB in the model
       on the same records. 26 minutes.
   * - 4ea448f
     - ``signoff sim benches/crossings.toml clkgen_timing --corner
       tt,ss_hot,ss_cold,ff_cold,ff_hot,ff_hot_1v7,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot``
       (schematic)
     - Gaps 1.02 to 1.86 ns, phi1e leading phi1 by 0.563 to 1.114 ns and phi2e
       leading phi2 by 0.733 to 1.349 ns, complementary skew 0.097 ns or less, hold
       window 45.19 to 47.42 ns

   * - 3a2b936
     - ``make crossings`` with two jobs (the same ``signoff sim`` line with ``-j 2``,
       schematic), ``make convergence`` and ``make tolerance``
     - ``doc/crossings.rst`` and ``doc/convergence.rst``. One miss (the amplifier's
       own DC gain at ff, 1.7 V, 125 C and low passives, 1939) and one crossing
       without a noise figure, both on the pending list.
   * - a800d6d
     - ``make twopole`` (tt, schematic)
     - The solver's sizing of the fitted amplifier (414 ohm, 6.42 pF) settles in
       25.66 ns on transistors, against 28.74 ns for the design at code 8 and
       28.97 ns for the best two-pole sizing (``doc/model.rst``).
   * - 164217a, 4976e72
     - ``make mismatch`` (ss_hot, ten seeds), first on schematic cells, then with
       the drawn cells extracted (``benches/mismatch.toml``)
     - Every die meets the settling and INL rows (``doc/mismatch.rst``).

The crossings, the convergence run and the two-pole comparison of 6e04027, the
design before the bootstrapped sampler, Cs of 5.5 pF and the degenerated bias, are
under "Earlier designs" below.

Results in detail
-----------------

The figures below are from the run of 65db7c5 unless another run is named.

Noise
~~~~~

The estimate weights X's move by k = 1 + Cp/Cs, measured in the same deck
(``doc/noise.rst``). The worst corner keeps 2.6 uV (1.7%) of margin. The bias term at
ff rose from 26.8 to 35.4 uV when the tail got a 20 uA diode of its own (run of
0d8234a against this one). Before the
weight the bench read 133.9 uV at tt, and with it 156.5 uV on the same design. The
margin came from 20 kohm of source degeneration on the reference diode and the NMOS
sinks (the bias terms fell from 55 to 24 uV at tt) and from Cs of 5.5 pF, which
brings k from 1.42 to 1.30 at ff.

SFDR
~~~~

S1's n gate is bootstrapped, so S1 changes by 0.19 to 0.46 ohm over 0.5 to 1.3 V
at every corner, where the 1600 um switch on phi1 reached 204 ohm at ss_cold. The
transistor check of ``make sine`` at 0d8234a (64 held samples of a 31-cycle sine
near Nyquist, schematic) gives 78.8, 77.9 and 77.4 dB at tt, ss_hot and ss_cold,
against 81.9, 79.9 and 80.8 dB in the model on the same records. Before, ss_cold
gave 44.0 dB on transistors.

Power
~~~~~

2.631 mW at tt keeps 69 uW (2.6%) inside the limit, with wire estimates on the
clock generator's 43 inner nets and the clock lines (about 6 uW). The margin came
from the sampler. S1 fell from 1600/600 um to 200/50 um, so phi1 and phi1b no
longer switch 2.5 pC an edge, and the bootstrap recharges a 0.4 pF gate instead.
Resizing the clock drivers to their new loads saved 8 uW more.

Memory
~~~~~~

``memory_mv`` is the held value after a full-scale move minus the same level after
a small move, the larger of the rising and the falling case with its sign. Both
pairs follow a normal period. At ss_hot and code 8 a full-scale fall is remembered
by 0.56 mV (0.75 mV on the shared bias line). The held value after a full-scale
rise less that of a repeat at 1.3 V reads -0.79 mV at ss_hot and the frozen code 5.
The INL sequence has a lead sample at 0.45 V, so every level read follows the same
50 mV move.

Step at code 8, tt
~~~~~~~~~~~~~~~~~~

Read against its own final value, the rising step settles in 31.98 ns and the
falling step in 21.10 ns. The rising step overshoots by 14.31 mV at the end of the
slew and comes back from above (second extremum +0.32 mV), so code 8 is not the
decompressed optimum at tt, and the trim freezes code 9 (24.74 ns). On the shared
bias line of 06a7066, read against a later sample, the first two extrema were +1.10
and -1.58 mV and the rising step settled in 24.79 ns. On that design the trim unit at
4.59, 4.70 and 4.92 um (Rz at code 8 up by 2.5, 5 and 10%) gave -0.32 and -2.61 mV
(25.59 ns), +0.37 mV alone (26.21 ns) and +0.25 mV alone (27.46 ns), all slower, so
the unit stays at 4.48 um. Each was ``signoff sim signoff/censettle.toml step
--corner tt`` on a copy of 0d8234a with the unit changed (``doc/failures.rst``).

Earlier designs
---------------

.. list-table::
   :header-rows: 1

   * - Commit
     - Command
     - Result
   * - 6e04027
     - ``make crossings`` (schematic, 5 cores)
     - Every block bench and ``step``, ``inl``, ``op`` and ``noise`` at the six
       crossings, with the findings in ``doc/crossings.rst``. The DC gain at ff,
       1.7 V and 125 C is 2009, 9 V/V over the row's 2000. It was 1926 with M6 at
       384 um.
   * - 6e04027
     - ``make convergence`` (tt, ``step`` with the core extracted, ``inl`` at its
       code-8 deck on the schematic)
     - At 50 ps of maximum step against the benches' own 100 ps the rising step's
       settling moved by 0.03 ns (of a 24.7 ns margin), its first extremum by
       0.019 mV, the falling step and the held error by nothing, and INL by
       0.00003 mV. A clock period took 7.1 s of CPU in ``step`` at 50 ps against
       4.9 s.
   * - 6e04027
     - ``make twopole`` (tt, schematic)
     - The zero on the output pole for Cc from 4 to 10 pF. The fastest two-pole
       sizing, 7 pF with 346 ohm, settles in 28.09 ns with +45.3 and -0.47 mV after
       the slew, the product at code 8 in 29.07 ns and the solver's sizing
       (459 ohm, 4.86 pF) in 28.05 ns with +112 mV, so on the schematic the product
       is no faster than the best two-pole sizing (0.967 times).
   * - 6a8056b
     - ``.ci/run`` in a clean clone, 8 cores
     - Green in 1508 s. Bench wall times, each corner's run folder from its first
       file to its last with all corners side by side: ``inl`` 474 to 675 s a
       corner, ``trim`` 353 to 645 s, ``model`` 233 to 295 s, ``step`` 163 to
       206 s, ``startup`` 90 to 101 s, ``offset`` 30 to 48 s a sample (20
       samples), ``noise`` 9 to 13 s, ``solver`` 6 s and ``op`` 3 to 4 s. The
       faults took 181 s.
   * - aa9d98c
     - ``make tolerance`` (tt, the first circuit)
     - ``step`` and ``inl`` rerun at reltol 1e-6 instead of 1e-5. Settling (15.14 ns
       up, 12.33 ns down), margin and held error did not move in the printed
       digits, the extrema moved by at most 0.03 mV, and INL moved from 0.05727 to
       0.05735 mV. A clock period took 8.6 s of CPU in ``step`` and 11.0 s in
       ``inl`` (10.4 and 11.5 s at reltol 1e-6).
