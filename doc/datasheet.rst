censettle datasheet
===================

censettle is a trimmed flip-around track-and-hold hard macro on SKY130 (sky130A)
for a 10-bit, 10 MS/s converter. One 4 pF sampling capacitor takes the input in
track and is flipped around a two-stage Miller amplifier in hold, so the
amplifier's offset cancels. The held output settles to 0.1% of full scale
(0.8 mV) inside the 50 ns hold phase from 1.7 to 1.9 V and -40 to 125 C. The
amplifier's nulling resistor is trimmed by a 4-bit code on pins, which a
production step at 27 C and 1.8 V sets once for each part.

The figures below describe the design of 6e04027, before the sampler's bootstrapped
S1, Cs of 5.5 pF, the degenerated bias mirror and the clock generator's wiring
estimates. The README's results table holds the figures of the current design.

Every figure below names the run that made it and whether it comes from the
model, the schematic or an extracted layout. Unless named otherwise, figures
come from the sign-off run ``signoff run signoff/censettle.toml`` of 6e04027 (run
``/tmp/me_full2``). In that run the amplifier, the nulling
resistor and the compensation capacitor are simulated from their extracted
layout, and the sampler, the clock generator and the bias from their schematics
with estimated wire loads. signoff labels such a mixed run "schematic".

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
     ibias --> bias --> vbp (ota), decoupling on vcm

In track, S1 connects the bottom plate B to the input and S4 closes the amplifier
around itself. S4 opens first, so the sample is taken on X with a charge that does
not depend on the input, and S1 opens about 1 ns later. In hold, S3 flips B onto
the output. The converter's switch is driven by ``phi2e``, which falls before
``phi2``, so the converter samples while the loop is still closed.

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
     - Amplifier reference, 0.6 V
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
   * - Load
     - The converter's transmission gate and 1 pF
   * - Trim
     - Code frozen at 27 C and 1.8 V by the production step

The corners of the sign-off are tt (1.8 V, 27 C), ss_hot and ss_cold (slow
transistors, high resistors and capacitors, 1.7 V, 125 and -40 C), and ff_cold and
ff_hot (fast transistors, low passives, 1.9 V, -40 and 125 C).

Results
-------

The figures are from that run (1147 s for the rows and 179 s for the faults on 8
cores). The noise row is taken at 125 C with
each corner's process and supply, so ss_cold repeats ss_hot and ff_cold repeats
ff_hot. The trimmed rows use the code that the production step freezes for the
corner's process and passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Settling margin in hold, trimmed (ns)
     - 0 or more
     - 17.3
     - 6.33
     - 8.65
     - 22.1
     - 10.1
     - ``trim``, core extracted
   * - Frozen trim code
     -
     - 8
     - 5
     - 5
     - 12
     - 12
     - ``trim``
   * - Endpoint INL at the frozen code (mV)
     - 0.4
     - 0.174
     - 0.351
     - 0.122
     - 0.085
     - 0.218
     - ``inl``, core extracted
   * - Hold phase margin, trimmed (deg)
     - 40
     - 78.5
     - 76.2
     - 80.1
     - 78.6
     - 76.7
     - ``trim``, core extracted
   * - Track phase margin, trimmed (deg)
     - 40
     - 59.5
     - 56.9
     - 59.7
     - 55.7
     - 56.8
     - ``trim``, core extracted
   * - Held error, code 8 (mV)
     - 10
     - 3.61
     - 3.09
     - 2.58
     - 3.97
     - 4.84
     - ``step``, core extracted
   * - Output noise at 125 C (uV rms)
     - 150
     - 133.9
     - 127.9
     - 127.9
     - 141.5
     - 141.5
     - ``noise``, estimate from ``.noise``
   * - Supply power (mW)
     - 2.7
     - 2.693
     -
     -
     -
     -
     - ``step``
   * - SFDR near Nyquist (dB)
     - 62 (70 stretch)
     -
     - 63.7
     -
     -
     -
     - model
   * - Model against transistors, 0.1% settling (%)
     - 15
     - 16.8
     -
     -
     -
     -
     - model and ``model``'s own step
   * - Offset sigma, untrimmed, 20 samples (mV)
     - 3 (stretch)
     - 0.0118
     -
     -
     -
     -
     - ``offset``

The code that trims the part settles no slower than code 8 at every corner (by 0 ns
at tt, where the trim freezes code 8 itself, 3.10 ns at ss_hot, 7.55 ns at ss_cold,
8.61 ns at ff_cold and 3.03 ns at ff_hot). In the same run the hold operating
point kept the input pair at least 0.204 V above VDSsat, the tail 0.208 V and M7
0.204 V, with a DC gain of at least 2394, and the bias and the held output reached
their operating point no later than the period of the first held value that any
row reads (``op`` and ``startup``).

Step response
-------------

.. image:: step.png

The full-scale rising step (0.5 to 1.3 V) in hold at tt, ss_hot and ff_cold, at
the frozen code and at code 8, against the 0.8 mV band, from the ``trim`` runs
above. The output slews for about 16 ns and then settles. At tt the trim freezes
code 8, whose step has its first two extrema after the slew at +0.91 and
-0.74 mV, around the band's edges: the decompressed response. Cc is held at 8 pF by the
noise row, and the response was brought to the bounds by the output stage's
current against the tail's, by Rz and by the decoupling of vbp.

Trim
----

.. image:: trim.png

The production step searches the code at 27 C and 1.8 V with the part's own
process and passives, reading the first two extrema of the rising step against
the band, and freezes it. The resistor follows R = 8 Ru / (29 - code), so each
code is 3.6 to 7.1% from its neighbour and code 8 sits on the typical optimum.
The bars give the frozen code of each corner and the label its settling margin.

Linearity
---------

.. image:: inl.png

The held output against the endpoint line over 17 levels from 0.5 to 1.3 V, at
each corner's frozen code. Every level is held from the track level near vcm, so
the largest steps come at the top of the range.

Noise
-----

.. image:: noise.png

The noise terms from ``.noise`` in track and hold at 125 C, added in power by
stage, at tt and at the worst corner. ngspice has no periodic noise analysis, so
the figure is an estimate. The budget by stage is in ``doc/noise.rst``.

Spectrum
--------

.. image:: spectrum.png

The model's record of 4096 held samples at 10 MS/s with the input on bin 2003
(4.89 MHz) at ss_hot, with seeded kT/C. The harmonics come from the sampler's
capacitance against level, drawn through the 100 ohm source in track, and from
S1's resistance against level.

Model and solver
----------------

The behavioural model (``censettle/model.py``) holds the three-pole one-zero
hold loop with finite gain, the slew limits of both stages, the static transfer
from a DC sweep in the hold loop, S1's resistance and the sampler's capacitance
against level in track, S1's kick on the bottom plate while the loop is open
between phi1e and phi2, and the kT/C of Cs. The ``model`` bench takes every
parameter from its own block runs at the corner, at code 8, and steps the
transistors at the same corner and code to compare.

Model against the transistors at code 8 (rows ``model_agreement`` and ``sfdr`` at tt and
ss_hot in the sign-off run, the other corners from a separate run of the bench on
the same design, ``/tmp/me_model7``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising, model (ns)
     - Rising, transistors (ns)
     - Falling, model (ns)
     - Falling, transistors (ns)
     - DC gain
     - Dominant pole (kHz)
     - Output pole pair (MHz)
     - Zero (MHz)
     - Model crossover (MHz)
     - SFDR (dB)
   * - tt
     - 24.04
     - 20.59
     - 27.10
     - 27.31
     - 3102
     - 19.9
     - 120
     - 52.0
     - 52.5
     - 62.6
   * - ss_hot
     - 40.86
     - 39.76
     - 35.95
     - 37.04
     - 2552
     - 18.7
     - 94.2
     - 37.2
     - 44.8
     - 63.7
   * - ss_cold
     - 40.65
     - 43.36
     - 33.35
     - 34.16
     - 3336
     - 18.7
     - 104
     - 35.7
     - 84.7
     - 44.1
   * - ff_cold
     - 30.46
     - 32.42
     - 19.91
     - 18.91
     - 3508
     - 23.8
     - 150
     - 72.0
     - 66.1
     - 64.1
   * - ff_hot
     - 35.63
     - 38.63
     - 22.68
     - 19.69
     - 2393
     - 25.7
     - 131
     - 69.2
     - 42.1
     - 75.3

The three-pole one-zero solver (``censettle/solver.py``) sizes Rz and Cc for the
shortest settling into a band from the two extremum conditions, starting from the
two-pole optimum. On the published unity-feedback macromodel of the thesis
"Operational Amplifier Compensation using Doublet-Decompression for
Switched-Capacitor Circuits" (section "Compensation Considerations") at a 1% band
it returns 18.34 kohm and 3.248 pF (0.79% and 0.68% from the published 18.2 kohm and 3.27 pF), which settle into the 1% band in 91.14 ns against 110.3 ns for the two-pole values, 1.211 times faster in the solver's own step response and in an ngspice transient of the macromodel alike.

Layout
------

.. image:: layout.png

``ota``, ``rtrim`` and ``ccomp`` are drawn by ``layout/core.py`` and have zero DRC
errors in Magic and KLayout and an LVS match in netgen (each cell's own sign-off
configuration). The sampler, the clock generator and the bias are not drawn.

Limitations
-----------

- The model's 0.1% settling is 16.8% from the transistors' at tt against the
  15% of the specification. The transistors' rising step at code 8 sits on the
  decompressed optimum, where a fraction of a millivolt decides its settling time,
  and the model leaves the band 3.5 ns later.
- The power at tt is 2.693 mW, 7 uW inside its limit, and at four corners the
  bias line reaches its operating point in the period of the first held value
  that any row reads, with no period to spare.
- The SFDR stretch row (70 dB) is missed: 63.7 dB at ss_hot.
- At ss and -40 C both devices of S1 are weak near mid-rail, and the model's
  SFDR there is 44.1 dB (``/tmp/me_model7``). The specification gives SFDR at the
  slow corner at 125 C only.
- The figures come from a mixed run: the sampler, the clock generator and the
  bias are schematics with estimated wire loads.
