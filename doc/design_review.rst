Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported the faults below,
each with the case that fails. A second reading of the plan added cases C1 to
C4. We keep here the finding, its severity, what was done, and the run or test
that covers it now. "Not run yet" means exactly that.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A strong second stage puts the first non-dominant pole near four times the
       hold loop's crossover. The zero then leaves a slow closed-loop pole, the step
       never rings, settling improves at every lower code and the trim has no
       extrema to read.
     - Blocks the design
     - gm6, Cc and Rz sized together, first by the practical procedure of the
       thesis's "Discussion" section on the transistor step and now against the
       three-pole one-zero solver. The noise row later set Cc at 8 pF, and the
       decompressed response was reached on the transistor step with M7's current
       against the tail's, Rz and the decoupling of vbp: at tt, code 8, the first
       two extrema after the rising slew are +0.91 and -0.74 mV.
     - ``step`` (extrema at code 8) and ``trim`` at every corner; ``model``
       prints the solver's sizing of the design's own loop; ``make twopole`` on
       transistors (``doc/failures.rst``).
   * - R2
     - The noise budget did not add up, left out the second stage and the vcm
       source, and used a single-pole bandwidth.
     - Blocks the noise row
     - ``vcm`` decoupled by 5 pF inside ``bias``. The estimate integrates the
       closed-loop ``.noise`` of every source in track (across Cs) and in hold (at
       the output).
     - ``noise`` at every corner at 125 C. Open: 313 uV at tt against 150 uV.
   * - R3
     - A linear chain of series segments cannot give both the range and the step.
     - Blocks the trim
     - Parallel binary branches with a fixed branch, R = 8 Ru / (23 - code), 912 to
       2620 ohm at tt, code 8 at 1398 ohm. The law is reciprocal, so the step grows
       with the code (4.5 to 12.5%).
     - ``benches/cells/rtrim_codes.sp`` (resistance against code); ``trim`` picks
       code 4 at ss_hot, inside the range.
   * - R4
     - S1's resistance change over the input range limits SFDR to about 66 dB.
     - Costs margin
     - The transistor sine check showed that the sampler's capacitance against
       level, drawn through the 100 ohm source, set HD2 at about -54 dBc. S1 is
       now 1600 um ``nfet_01v8_lvt`` and 600 um ``pfet_01v8``, whose
       capacitances against level nearly cancel, and the model sees both effects.
       The wider device kicks the bottom plate by 200 to 350 mV as it turns off
       with the loop open, and the model's hold now starts from that open loop.
     - ``model`` (``sfdr`` at ss_hot), ``make sine`` on transistors, the planted
       fault ``s1_pmos_narrow``.
   * - R5
     - The converter sampled on the edge that opens S3, so S3's charge bowed the
       transfer curve.
     - Blocks INL as the converter sees it
     - ``clkgen`` makes ``phi2e``, which drives the converter's switch and falls
       before ``phi2``. Held values are read 0.3 ns before ``phi2e`` falls through
       mid-rail.
     - ``inl`` and ``step`` at every corner; ``tests/test_benches.py``
       (held value reading).
   * - R6
     - The trim had no rule for a response with one extremum or none, and a
       ``.meas`` that finds nothing keeps a stale value.
     - Blocks the trim
     - Settling is the last exit from the band, computed in Python. The extrema set
       only the direction (overshoot past the band means a higher code, none means
       a lower code). A truncated or missing waveform fails.
     - ``tests/test_trim.py`` on synthetic responses with two, one and no
       extrema, peaks in both orders, truncated and missing waveforms.
   * - R7
     - The default tolerance was coarser than the figures read.
     - Costs margin
     - reltol 1e-5, vntol 1e-8, gear, and a 100 ps maximum step in ``step``,
       ``trim`` and ``inl``, chosen by ``make convergence`` (20, 50 and 100 ps).
     - ``make tolerance`` and ``make convergence`` (``doc/runs.rst``).
   * - Minor
     - The converter's capacitor keeps the previous sample, so slewing happens in
       both directions.
     - Minor
     - The ``step`` sequence steps up and down, and the fixture's converter keeps
       its charge.
     - ``step`` prints both directions.
   * - Minor
     - The second-stage current was given as two figures.
     - Minor
     - One figure, 600 uA, set by the rising slew.
     - ``step`` (power and settling).
   * - Minor
     - The CPU time of one simulated period was not known.
     - Minor
     - Recorded from the ``step`` run.
     - ``make tolerance`` prints it.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A trim code picked at each corner hides the shipped part, which keeps one
       code over temperature and supply.
     - Rows settling, phase margin, track stability
     - The ``trim`` bench searches once at 27 C and 1.8 V with the corner's
       process and passives, then freezes that code at the corner's own supply and
       temperature.
     - ``trim`` at every corner (``trim_vs_mid``), met wherever code 8
       settles.
   * - C2
     - Settling measured against the same sample's stretched hold passes a
       wrongly sampled value.
     - Rows settling, hold, INL
     - Each step is read against its own stretched hold, as the settling row
       requires, and a wrongly sampled value shows in the hold error and in the
       repeat memory that ``step`` and ``trim`` print (held value after a
       full-scale move less the repeat at the same level).
     - ``step``, ``trim``; ``tests/test_step_read.py``, ``tests/test_memory.py``
       (a wrongly held step shows in the repeat memory).
   * - C3
     - Rows required on extracted transistors run on the schematic, and nothing
       puts the extracted cells into the whole circuit.
     - Rows settling, INL, phase margin
     - ``ota``, ``rtrim`` and ``ccomp`` are drawn by ``layout/core.py``; ``make
       layout`` extracts them afresh for every run (the amplifier's fingers merged
       by ``layout/merge.py``), signoff fails when one is missing, and the wire
       estimates stay only between the cells.
     - Every whole-circuit bench in ``signoff/censettle.toml`` (``[[cell]]``
       layout keys).
   * - C4
     - Series trim segments need bypass switches too large for the compensation
       node.
     - Blocks the trim
     - Parallel binary ``res_high_po`` branches; the switches are a few kohm.
     - ``benches/cells/rtrim_codes.sp``, ``trim``.

Review of the first circuit
---------------------------

The first whole circuit was reviewed in the same way, with its cases and
numbers. Each finding is kept with what was done and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Output noise at 125 C was 306 to 327 uV against 150 uV, set by the mirror,
       the second stage and the bias line.
     - Blocks the noise row
     - A budget by stage first (``doc/noise.rst``), then a wide lvt pair at gm/ID
       16, an lvt mirror over 0.75 kohm, M6 degenerated by 57 ohm, 4.9 pF on vout,
       Cc of 8 pF and Cs of 4 pF. The vbp filter was built and then cut back to
       decoupling alone, because its slow recovery cost the settling band.
     - ``noise`` at every corner at 125 C, printing each device's term and one
       term per stage (README for the figures of the sign-off run).
   * - D2
     - The input pair left saturation at 125 C, and the DC gain fell to 136 at
       ff_hot.
     - Blocks INL
     - The headroom window: pair 1200/0.8 lvt, mirror 200/1 lvt, M6 384/0.8 with
       less degeneration, and the bias diode with M5 and M7 at 0.89 uA/um. Five
       variants were run through ``op`` at ss_cold, ff_hot and tt
       (``doc/failures.rst``).
     - ``op`` at every corner, as the project's rows ``m1_headroom`` (0.1 V),
       ``tail_headroom`` (0.2 V), ``dc_gain`` (2000) and ``load_headroom``; ``op``
       and ``inl`` at the crossings (``make crossings``).
   * - D3
     - A code frozen at 27 C missed the optimum by two to three codes at -40 and
       125 C, and ``trim_vs_mid`` failed at ff_cold.
     - Blocks ``trim_vs_mid``
     - M6's source degeneration makes the second stage's transconductance
       partly a resistor's, which follows Rz. A resistor law with a matching
       temperature coefficient was studied and not built (``doc/trim.rst``): no
       kit resistor or switch share gets halfway without spoiling the law.
     - ``trim`` at every corner (``trim_vs_mid``).
   * - D4
     - The trim step was 6.25 to 12.5% against a band that moves 0.55 mV for each
       1% of Rz.
     - Costs margin
     - A law of 8 units over 29 minus code, 3.6 to 7.1% a step over 0.72 to 1.50 of
       code 8, monotonic over 20 mismatch seeds; code 8 set on the typical
       optimum by the unit length.
     - ``signoff/rtrim.toml`` (resistance, monotonic, step spread, mismatch) and
       ``benches/cells/rtrim_codes.sp``.
   * - D5
     - At ff_hot the step settled on a slow tail.
     - Costs margin
     - Probed at ff_hot with X, vbp and vcm saved: the tail was vcm and vbp
       recovering from the kicks of each step. vcm is on 5.1 pF and vbp on the
       diode alone.
     - ``step`` and ``trim`` at every corner; the probe run is in
       ``doc/failures.rst``.
   * - D6
     - CI took 1786 s of the 30 minutes with no drawn cell.
     - Costs margin
     - The amplifier's extraction is simulated with its fingers merged
       (``layout/merge.py``; one device a finger ran three times slower), the
       two-pole comparison left the sign-off run, and the command benches run
       their transients side by side.
     - The CI wall time printed by ``.ci/run`` and recorded in ``doc/runs.rst``.

Review of the corners, layout and model
---------------------------------------

The landing with the corners closed, the core drawn and the model built was
reviewed in the same way, with runs of the reviewer's own. E1 to E7 are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - X keeps its charge when S4 opens, so its noise reaches the held output with
       the weight k = 1 + Cp/Cs (1.35 to 1.42), and the estimate used 1. Weighted,
       the noise read 156 uV at tt and 168 uV at ff, both at 125 C.
     - Blocks the noise row
     - The bench measures k from a held vcm move and integrates v(b) - k v(x).
       The reference diode and the sinks are degenerated by 20 kohm, and Cs is
       5.5 pF, which brings k to 1.30 (``doc/failures.rst``, ``doc/noise.rst``).
     - ``noise`` at every corner at 125 C, printing ``x_weight`` and the weighted
       terms by stage; ``tests/test_noise_weight.py``.
   * - E2
     - S1 and S3 are weakest at ss, 1.7 V and -40 C, where the held sine near
       Nyquist read 44 dB, and no row looked there.
     - Blocks the converter when cold
     - S1's n gate is bootstrapped inside ``sampler``, with a 200 um n device and a
       50 um p device. The model's switch run is a transient from the hold state.
     - The project's row ``sfdr_all`` (``model`` at every corner);
       ``make sine`` at tt, ss_hot and ss_cold; the fault
       ``bootstrap_well_on_vdd``.
   * - E3
     - The INL sequence read its 0.5 V endpoint after a 0.4 V move and every other
       level after 50 mV, and the held value remembers the previous sample.
     - Inflates the INL figure
     - A lead sample at 0.45 V, not read. ``step`` prints ``memory_mv``, the held
       error after a full-scale move against the same level after a small move.
     - ``inl`` and ``step`` at every corner; ``tests/test_memory.py``.
   * - E4
     - Power had 7 uW of margin, with the clock generator's inner nets unloaded.
     - Breaks the power row once drawn
     - Wire estimates for the clock generator's inner nets and the clock lines by
       the rule of ``netlist/wires.sp``, then the clock drivers sized to their
       loads. The margin came from the bootstrap: S1's n device fell from 1600 to
       200 um and its p device from 600 to 50 um, so phi1 and phi1b no longer
       switch 2.5 pC an edge.
     - ``step`` at tt (``power_mw``); ``clkgen_timing`` at the locked corners and
       the crossings.
   * - E5
     - The model's hold loop crossed over at 52.5 MHz against 40.95 MHz on
       transistors at tt, with no mirror pole (near 61 MHz) and no tail node, and
       the solver sized from the same estimates.
     - Blocks ``model_agreement``
     - The ``model`` bench fits the loop to the transistors' Tian loop gain at three
       levels (mirror doublet and tail node in the transfer function). In slew the
       mirror's diode cuts off with its current, and each side of the pair is a
       device on the tail node. The solver sizes the fitted amplifier
       (``doc/model.rst``). The crossover now agrees within 0.6% and the phase margin
       within 0.5 degrees at every corner. ``model_agreement`` is still missed
       (24.9% at tt) and is on the pending list.
     - ``model`` at every corner, printing ``crossover_error_pct``,
       ``pm_error_deg`` and ``settle_error_pct`` (``signoff run`` of 65db7c5);
       ``make twopole``; ``tests/test_model_fit.py``.
   * - E6
     - Settling and INL at the frozen code were never run under mismatch.
     - Costs confidence in settling and INL
     - Ten fixed seeds of the kit's mismatch at ss_hot, each a die with its own
       production trim, with the drawn cells extracted. Every die meets both rows
       (margin 6.6 to 16.9 ns, INL 0.176 to 0.250 mV, codes 5 and 6, ``make
       mismatch`` at c5130ac).
     - ``make mismatch`` (``doc/mismatch.rst``).
   * - E7
     - The documents named runs by scratch folders.
     - A reader cannot find a figure's run
     - Every figure names its commit and command, or says that the commit or
       command was not recorded (``doc/runs.rst``).
     - The text itself; ``make datasheet`` writes the run into ``doc/results.rst``.
   * - E8
     - At ss_hot the held output sat 0.97 mV from its own final value: output steps
       kicked the tail and load's shared bias line.
     - Blocks settling
     - Separate tail and load lines, the load's decoupled.
     - ``trim`` at every corner (``settled_at_read``); ``make settling``.
