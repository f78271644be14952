Behavioural model of the hold
=============================

The model in ``censettle/model.py`` follows one hold of the flip-around loop: the
charge sharing when S3 closes, S1's kick through the gap before it, the first
stage, the Miller stage with Rz and Cc, the output stage that cuts off, and the vcm
pin kicked through the input pair. It gives the settling that the
``model_agreement`` row compares with the transistors, the held sine record of
the ``sfdr`` rows, and the loop that the solver sizes.

Small signal
------------

The open-loop gain is the two-stage Miller amplifier with Rz in series with Cc,
three poles and the Miller zero, as in the section "Transfer Function and Step
Response" of the thesis "Operational Amplifier Compensation using
Doublet-Decompression for Switched-Capacitor Circuits", times the first stage's own
factor

.. math::

   F(s) = \frac{1 + s\,t_z}{1 + s\,t_p}
          - f\,\frac{s\,t_t}{1 + s\,t_t}\,\frac{s\,t_p}{1 + s\,t_p},
   \qquad f = 1 - \frac{t_z}{t_p}

The first term is the mirror doublet. A share f of the pair's current passes the
diode's pole (t_p) before it reaches n1, and the rest goes straight to n1, which
puts the zero at t_z. A plain mirror has f = 1/2 and its zero at twice its pole.
The second term is the tail node. While the node lags the input by t_t, the
pair's common-mode current flows into it, and the mirror's pole leaves f of that
current unbalanced at n1. Such a doublet near the crossover leaves a slow
settling component of its own (Kamath, Meyer and Gray, "Relationship between
frequency response and settling time of operational amplifiers"). The loop gain is beta times the open-loop gain times the
vcm pin's factor, (1 + sR(C - Ck)) / (1 + sRC), with R the 1 kohm source of vcm, C
the capacitance on vcm and Ck its coupling from X.

Fit to the transistors' loop
----------------------------

The ``model`` bench runs the hold deck at three held levels (0.5, 0.9 and 1.3 V)
with the amplifier's output broken by the same Tian probe as the ``trim`` bench's
loop run, 33 points from 100 kHz to 1 GHz. The devices' operating point gives the
start: gm1, R1 (from the measured DC gain), C1, gm2, R2 and C2 as before, the
mirror's pole from the diode node over M3's degenerated gm, and the tail's time
from the pair's sources and M5's drain over the pair's gm. Rz, Cc, beta, the loop
load and the vcm pin are measured in the same deck and are not fitted.

The fit moves gm1, R1, C1, gm2, R2, C2, the mirror's pole, the ratio of its zero to
its pole and the tail's time, in log, to minimise the magnitude error in dB and the
phase error in units of 3 degrees, with a weak pull towards the start (a factor of
three off costs one unit). The loop alone leaves gm1 against R1 and gm2 against C2
open, and the pull keeps those near the devices. The fit uses the points below five
times the crossover, because at ss, -40 C and mid-supply the transistors' phase
falls by another 20 to 40 degrees above 300 MHz from a pole that the model does not
carry. It starts from four mirror and tail times and keeps the best, because the
mirror and the tail trade phase near the crossover. ``tests/test_model_fit.py``
recovers a known loop from a start 30% off.

Large signal
------------

Each side of the input pair is a device on the tail node. It turns off
exponentially below its quiescent point and grows on its quiescent gm above it, and
the tail node carries the tail current less both sides on its capacitance,
2 gm1 t_t. M1, whose gate is vcm, drives n1 directly. M2, whose gate is X, feeds
the mirror's diode, and the mirrored current follows the diode's current with the
pole t_p scaled by the diode's conductance at its present current (weak inversion
behind its 0.75 kohm source resistor, so the conductance falls to zero at no
current). A rising output turns M2 on and the mirror follows quickly. A falling
output turns M2 off, and the mirror then cuts off slowly rather than lag linearly.
Linearised about the settled hold, these equations have the closed-loop poles of
the transfer function above (``tests/test_model.py``).

The output stage, the charge sharing, S1's kick and the vcm pin are as before.

Results
-------

All figures are from ``signoff run signoff/censettle.toml`` at commit 65db7c5
(``model`` bench, code 8, the amplifier, Rz and Cc extracted, the other cells
schematic). The loop figures are at the 0.9 V level, and the errors are the worst of
the three levels. The fit is judged up to twice the crossover.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover, transistors / model (MHz)
     - Phase margin, transistors / model (deg)
     - Worst crossover error (%)
     - Worst fit error (dB, deg)
     - Mirror pole, zero, tail (MHz)
   * - tt
     - 46.21 / 45.99
     - 75.38 / 75.61
     - -0.49
     - 0.040, 0.38
     - 72.9, 179.7, 421.4
   * - ss_hot
     - 38.09 / 37.87
     - 76.40 / 76.64
     - -0.59
     - 0.044, 0.39
     - 59.5, 150.5, 300.7
   * - ss_cold
     - 64.96 / 64.70
     - 71.84 / 72.19
     - -0.40
     - 0.070, 0.39
     - 59.9, 150.1, 277.8
   * - ff_cold
     - 58.47 / 58.20
     - 73.30 / 73.52
     - -0.47
     - 0.039, 0.32
     - 88.5, 223.3, 570.0
   * - ff_hot
     - 38.76 / 38.63
     - 70.02 / 70.07
     - -0.40
     - 0.040, 0.33
     - 75.7, 190.1, 320.3

Without the mirror and the tail node, the devices' estimates of the run of 21014ff cross
over at 56.2 MHz at tt with 91.0 degrees of margin, against 46.1 MHz and 76.3
degrees on transistors. With the estimated mirror and tail the start is already at
46.6 MHz and 75.5 degrees. The mirror's pole, which the devices place at 61 MHz and
the fit at 71 MHz, lies inside the loop's band. In a trial fit with the mirror's pole held fifty times higher
(on the hold data of a ``model`` run at tt of the same design, commit not recorded,
not a project command), the crossover came out 36% high.

The full-scale steps are those of the ``step`` bench, one each way at code 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising, model / transistors (ns)
     - Falling, model / transistors (ns)
     - Error (%)
     - SFDR, model (dB)
   * - tt
     - 22.55 / 30.04
     - 20.78 / 22.27
     - 24.9
     - 82.3
   * - ss_hot
     - 35.70 / 39.61
     - 28.69 / 35.65
     - 19.5
     - 82.5
   * - ss_cold
     - 38.49 / 40.54
     - 28.19 / 28.38
     - 5.1
     - 79.6
   * - ff_cold
     - 28.27 / 28.24
     - 14.00 / 15.27
     - 8.4
     - 82.6
   * - ff_hot
     - 32.28 / 33.41
     - 14.97 / 15.54
     - 3.6
     - 86.6

The ``model_agreement`` row (15% at tt) is missed by the rising step. Since the tail
and the load have separate bias lines, the transistors' rising step at code 8
overshoots by 14.3 mV at the end of the slew and comes back from above, and the
model settles 7.5 ns sooner. This has not been analysed further.

At 21014ff, on the shared bias line, the row read 18.0%. The model's
output followed the transistors' within 25 mV through the slew (15 mV after its first
3 ns) and within 5.2 mV from 18 ns on, but after the first ring it rises in a late hump that peaks at
+0.803 mV at 29 ns, against +0.57 mV on transistors. The band is 0.8 mV, so the
model leaves it 0.003 mV over and 4.5 ns later than the transistors. The hump is the
vcm pin's recovery from the pair's kick: at 28 ns the model's vcm reads 0.96 mV
against 0.53 mV on the transistors (a copy of the model bench's rising-step deck at tt
of the same design with the inner nodes saved, commit not recorded, not a project
command). The
model kicks vcm from X's move with the coupling read at 10 MHz about the quiescent
point, while in slew M1 is off and couples less. With the coupling at 0.8 of its
small-signal value the same step settles in 25.65 ns (3.5% from the transistors),
and at 0.6 in 27.16 ns (the model rerun on the data of the signoff run of 21014ff,
not a project command), which shows how narrowly the figure turns on that term; no
such scale is put in the model, because it has no measurement behind it. At ss_hot
the transistors' falling step carries the memory of the previous sample, for which
the model has no state.

Solver on the fitted loop
-------------------------

The bench sizes the fitted amplifier at the middle level at tt and 0.1% of a
0.8 V step, with the mirror and the tail node in the loop. The kick on vcm is left
out of the sizing: it is a slow doublet of the reference pin that Rz and Cc cannot
place, and with it no sizing puts both extrema on the bounds. The two-pole rule
(zero on the output pole, one overshoot of the band) knows two stages only and
sizes the two-stage part.

.. list-table::
   :header-rows: 1

   * - Sizing at tt
     - Rz (ohm)
     - Cc (pF)
     - Small signal, fitted loop (ns)
   * - Design, code 8
     - 529
     - 7.97
     - 30.5 (19.8 with the vcm kick)
   * - Two-pole rule
     - 359
     - 5.74
     - 28.5
   * - Solver
     - 430
     - 7.06
     - 8.8

(``signoff run signoff/censettle.toml`` at 21014ff, ``model`` at tt.) The
small-signal step of the design's sizing settles in 19.8 ns on the fitted loop
with the vcm kick, against 35.8 ns on the earlier estimated loop; the transistors'
small-signal step at the same sizing read 20.6 ns in the design review.

``make twopole`` steps the same sizings on transistors. It reads the amplifier
from a hold run of its own, on schematic cells (``benches/crossings.toml`` has no
drawn cell), where the solver returns 414 ohm and 6.42 pF. At commit a800d6d at tt
(stepped with the trim stimulus at code 8, settling into 0.8 mV):

.. list-table::
   :header-rows: 1

   * - Sizing, schematic, tt
     - Rz (ohm)
     - Cc (pF)
     - Settling on transistors (ns)
   * - Design, code 8
     - 529
     - 7.97
     - 28.74
   * - Best of the two-pole sweep (Cc 4 to 10 pF)
     - 377
     - 5.0
     - 28.97
   * - Solver on the fitted loop
     - 414
     - 6.42
     - 25.66

The design does not sit at the decompressed optimum. The solver's sizing settles
3.1 ns sooner on transistors than the design's, and 3.3 ns sooner than the best
two-pole sizing. The design keeps Cc at 8 pF for the noise row (135 uV of 150 uV at
tt and 125 C), and the solver's sizing was not run through the noise bench. On
transistors the full-scale step is decided mostly by the
slew, so the 3.5 times faster small-signal settling becomes 11% on the large step.
