censettle datasheet
===================

censettle is a trimmed flip-around track-and-hold hard macro on SKY130 (sky130A)
for a 10-bit, 10 MS/s converter. A 5.5 pF sampling capacitor takes the input in
track through a bootstrapped switch and is flipped around a two-stage Miller
amplifier in hold, so the amplifier's offset cancels and the feedback factor is
close to one. The amplifier is compensated by doublet decompression, and its
nulling resistor is trimmed by a 4-bit code on pins, which a production step at
27 C and 1.8 V sets once for each part. The held output settles to 0.1% of full
scale (0.8 mV) inside the 50 ns hold phase from 1.7 to 1.9 V and -40 to 125 C.

The results table and the plots are made by ``make datasheet`` from one
``signoff run`` of the whole circuit, and every table and plot names that run
(|run|). In it the amplifier, the nulling resistor and the compensation capacitor
are simulated from their extracted layout, and the sampler, the clock generator
and the bias from their schematics with estimated wire loads. signoff labels such
a mixed run "schematic".

Block diagram
-------------

::

                 phi1 (S1)              phi1e (S4)
     vin ---o/o---+--- B ===Cs=== X ---+---o/o---+
                  |                    |         |
                  +---o/o--------------|---------+--- vout ---o/o--- converter
                     phi2 (S3)         |         |           phi2e
                                       +--[- ]   |
                                vcm -------[+ ota]+
                                           n1 |  |
                                              +--Rz(code)--Cc--+ vout
     clk --> clkgen --> phi1 phi1e phi2 phi2e (and complements)
     ibias --> bias --> vbp5 (tail), vbp7 (load, decoupled), decoupling on vcm

In track, S1 connects the bottom plate B to the input and S4 closes the amplifier
around itself. S4 opens first, so the sample is taken on X with a charge that does
not depend on the input, and S1 opens about 1 ns later. S1's n gate is driven from
a bootstrap capacitor, so its resistance stays flat over the input range. In hold,
S3 flips B onto the output. The converter's switch is driven by ``phi2e``, which
falls before ``phi2``, so the converter samples while the loop is still closed.

The macro contains no synthesised logic. The clock generator and the trim
resistor's code inverters are transistor circuits in ``cells/clkgen.sp`` and
``cells/rtrim.sp``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.7 to 1.9 V
   * - ``vin``
     - input
     - Signal, 0.5 to 1.3 V
   * - ``vcm``
     - input
     - Amplifier reference, 0.6 V through a 1 kohm source
   * - ``ibias``
     - input
     - 10 uA into the pin
   * - ``clk``
     - input
     - 10 MHz, high selects track
   * - ``code3`` to ``code0``
     - input
     - Trim code, 1.8 V logic, 8 is the mid code
   * - ``vout``
     - output
     - Held output
   * - ``phi2e``, ``phi2eb``
     - output
     - Early hold phase and its complement, for the converter's switch

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 125 C
   * - Sample rate
     - 10 MS/s, 50 ns track and 50 ns hold
   * - Input range
     - 0.5 to 1.3 V (0.8 V peak to peak around 0.9 V)
   * - Input source
     - 100 ohm or less, edges of 1 ns
   * - Reference (vcm)
     - 0.6 V through a 1 kohm source, as in the testbenches; no other source
       impedance has been run
   * - Load
     - The converter's transmission gate and 1 pF
   * - Trim
     - Code frozen at 27 C and 1.8 V by the production step

The corners are tt (1.8 V, 27 C), ss_hot and ss_cold (slow transistors, high
resistors and capacitors, 1.7 V, 125 and -40 C), and ff_cold and ff_hot (fast
transistors, low passives, 1.9 V, -40 and 125 C). The noise row is taken at 125 C
with each corner's process and supply, so ss_cold repeats ss_hot and ff_cold
repeats ff_hot. The trimmed rows use the code that the production step freezes
for the corner's process and passives.

Results
-------

The tables below are generated from the run's ``report.json``, its figures at
each corner and the rows and limits of ``signoff/censettle.toml`` and the file it
includes. A figure that the run did not print reads "not in this run", and a make
target that was not run reads "not run".

.. include:: results.rst

Step response
-------------

.. figure:: step.png

   The full-scale rising step (0.5 to 1.3 V) in hold at every corner, at the
   frozen code and at code 8, against the 0.8 mV band, from the ``trim`` runs of
   |run|.

The output slews for about 16 ns, overshoots by several millivolts and then
settles. Each step is read against its own final value, from the same deck with
that hold stretched and the clock paused. The trim freezes code 9 at tt, 5 at ss
and 13 at ff, and at every corner the frozen code settles sooner than code 8,
which the row ``trim_vs_mid`` checks.

Trim
----

.. figure:: trim.png

   Frozen code of each corner, labelled with its settling margin, from |run|.

The production step searches the code at 27 C and 1.8 V with the part's own
process and passives, reading the first two extrema of the rising step against
the band around the step's own final value, and freezes it. The resistor follows R = 8 Ru / (29 - code), so each
code is 3.6 to 7.1% from its neighbour (``doc/trim.rst``).

Linearity
---------

.. figure:: inl.png

   Held output against the endpoint line over 17 levels from 0.5 to 1.3 V at each
   corner's frozen code, from the ``inl`` runs of |run|.

Every level follows a 50 mV move, because the sequence begins with a lead sample
at 0.45 V that no figure reads.

Noise
-----

.. figure:: noise.png

   Noise terms from ``.noise`` in track and hold at 125 C, added in power by
   stage, at tt and at the worst corner, with X's charge weight k, from |run|.

ngspice has no periodic noise analysis, so the figure is an estimate. X keeps its
charge when S4 opens, so the track run integrates v(b) - k v(x) with
k = 1 + Cp/Cs measured in the same deck. The budget by stage is in
``doc/noise.rst``.

SFDR
----

.. figure:: sfdr.png

   The model's SFDR near Nyquist at code 8 at every corner, against the rows'
   62 dB (dashed) and the 70 dB stretch (dotted), from the ``model`` runs of |run|.

.. figure:: spectrum.png

   The model's record at the corner of the ``sfdr`` row, from |run|.

The model takes S1's resistance and the sampler's capacitance against level from
block runs at the corner. The transistor check of ``make sine`` is in the results
table where it was run.

Model against the transistors
-----------------------------

.. figure:: model.png

   The model's 0.1% settling at code 8 against the transistors' own steps, and the
   crossover and phase margin of the model's hold loop against the transistors'
   loop gain, at every corner, from the ``model`` runs of |run|. A panel whose
   figures the run did not print says so.

The behavioural model (``censettle/model.py``) holds the three-pole one-zero
hold loop with finite gain, the slew limits of both stages, the static transfer
from a DC sweep in the hold loop, S1's resistance and the sampler's capacitance
against level in track, S1's kick on the bottom plate while the loop is open
between phi1e and phi2, and the kT/C of Cs. The ``model`` bench takes every
parameter from its own block runs at the corner, at code 8, and steps the
transistors at the same corner and code to compare.

The three-pole one-zero solver (``censettle/solver.py``) sizes Rz and Cc for the
shortest settling into a band from the two extremum conditions, starting from the
two-pole optimum. Its rows are checked on the published unity-feedback
macromodel of the thesis "Operational Amplifier Compensation using
Doublet-Decompression for Switched-Capacitor Circuits" (section "Compensation
Considerations") at a 1% band.

Memory
------

``memory_mv`` of the ``step`` bench is the held value after a full-scale move
minus the held value at the same level after a small move, the larger of the
rising and the falling case with its sign. The repeat memory is the held value
after a full-scale move minus that of the next sample at the same level. Neither
is a row, and both are listed with the bench figures in the results table. The
largest are at ss_hot: 0.56 mV after a full-scale fall at code 8, and -0.79 mV
after a full-scale rise at the frozen code. Before the tail and the load had
separate bias lines, the shared line's kick in track carried about 1 mV of this
(``doc/failures.rst``).

Mismatch
--------

The offset row is a 20-sample mismatch run at tt. Settling and INL at the frozen
code under mismatch come from ``make mismatch`` (ten fixed seeds at ss_hot), whose
spread is in the results table where it was run and whose seeds are listed in
``doc/mismatch.rst``.

Layout
------

.. figure:: layout.png

   ``ota``, ``rtrim`` and ``ccomp`` as drawn by ``layout/core.py``, pictured by
   ``layout/picture.py`` after ``make layout`` at 6fd8239.

Each drawn cell has zero DRC errors in Magic and KLayout and an LVS match in
netgen in its own sign-off configuration (``signoff run`` of ``signoff/ota.toml``
on the drawing of 6fd8239, and of ``signoff/rtrim.toml`` and ``signoff/ccomp.toml``
at 21014ff, whose cells have not changed since). M7's gate bar is contacted on its
vdd side, and its vout columns are drawn 1.2 um wide with sparse contacts, so each
output step couples 24 fF into the load's bias line. The sampler, the clock
generator and the bias are not drawn.

Limitations
-----------

- The model's loop is fitted to the transistors' within 0.6% of crossover at every
  corner, but its 0.1% settling misses the transistors' by 24.9% at tt, against the
  15% of ``model_agreement`` (``doc/model.rst``), and by 19.5% at ss_hot. The
  transistors' rising step at code 8 overshoots at the end of the slew and comes
  back from above, and the model settles sooner.
- At two crossings outside the sign-off corners (ss at 1.9 V and 125 C, and ss with
  low passives at 1.7 V and -40 C) the frozen code settles later than code 8, and
  at the second the track loop keeps 38.8 degrees of phase margin
  (``doc/crossings.rst``).
- The figures come from a mixed run: the sampler, the clock generator and the
  bias are schematics with estimated wire loads.
- At 1.9 V some sampler devices see more than the supply: internal nodes of the
  bottom-plate release logic overshoot vdd at phi1 edges, and one floats below vss
  through the hold (``cells/sampler.sp``). No bench bounds the voltage across
  devices, so the 1.95 V limit of censettle architecture, Ports, is not checked.
- The absolute maximum of ``vin``, the power-up order and a source range for
  ``vcm`` wider than 1 kohm are not stated yet.
