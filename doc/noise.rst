Noise
=====

The held output's noise is estimated from closed-loop ``.noise`` runs at 125 C,
one in track and one in hold, integrated from 1 kHz to 10 GHz and added in power.
ngspice has no periodic noise analysis and its devices are silent in transient,
so the figure is an estimate.

X keeps its charge when S4 opens. The held output is therefore the bottom plate's
sampled level plus k times the move of X between the sampling instant and the
read, with k = 1 + Cp/Cs, where Cp is every capacitance on X other than Cs (mostly
the gate of M2). The track run integrates v(b) - k v(x), and the hold run the
output that the converter samples. With k = 1, as the bench first had it, the
estimate read 10 to 15% low.

Charge weight
-------------

The ``noise`` bench measures k at the corner in the same deck. A transient clocks
six samples at 0.9 V. A current of 10 uA into the fixture's 1 kohm vcm source
raises vcm by 10 mV across the sampling instant of one sample and lowers it by
10 mV across the next, and vcm is back before each read. X is read 1 ns before
``phi1e`` falls and again at the read, and k is the slope of the held output
against that move, fitted over four reads together with a linear drift. The fit
fails when X has not moved, when the reads stray from a line by more than 2%, or
when k falls outside 1 to 3.

The track ``.noise`` runs on v(b) - w v(x), formed by two noiseless controlled
sources in the testbench, at w of 1, 1.5 and 2. Each source's power at that node
is quadratic in w, so the three runs give every term, and the spectrum, exactly
at the measured k. The bench prints ``x_weight``, the weighted track term, the
unweighted one (``noise_track_plates_uv``) and the weighted terms by stage.

.. list-table:: Weighted estimate at 125 C, code 8, amplifier, trim resistor and Cc extracted (``signoff run signoff/censettle.toml`` at 65db7c5)
   :header-rows: 1

   * - Corner
     - x_weight
     - Track, k = 1 (uV)
     - Track (uV)
     - Hold (uV)
     - Total (uV)
   * - tt
     - 1.276
     - 75.6
     - 95.8
     - 98.0
     - 137.0
   * - ss_hot, ss_cold
     - 1.254
     - 68.7
     - 85.7
     - 94.5
     - 127.6
   * - ff_cold, ff_hot
     - 1.302
     - 81.8
     - 105.6
     - 102.9
     - 147.4

The row is taken at 125 C with each corner's process and supply, so the cold
corners repeat the hot ones. ff keeps 2.6 uV of margin to the 150 uV limit. On the
shared bias line (``signoff run signoff/censettle.toml`` of 0d8234a, with Cs of
5.5 pF and the degenerated bias) it kept 4.3 uV: the tail's own 20 uA diode raised
the bias term at ff from 26.8 to 35.4 uV. On the degenerated bias with Cs at 4 pF (21022af) the same
bench read 148.8 uV at tt, 140.0 uV at ss and 160.1 uV at ff, with k of 1.383,
1.353 and 1.420.

Bias line
---------

The reference diode's drain noise reaches M7 with a current gain of about 90 (eight
sinks, then 11.34 from the load line's diode) and M5 with about 41 (two sinks, then
20.35 from the tail line's diode), and it was the largest bias term. The reference
diode and each of the ten sinks now have 20 kohm of ``res_high_po`` in the source.
With gm R of about 2, the drain noise of each device (thermal and flicker) is
divided by about 9 in power, and the resistor adds less than that back. The drop
is 0.2 V. It leaves the sinks 0.07 V above VDSsat at ss, 1.7 V and -40 C, where the
bias lines are lowest (``bias_op``). 40 kohm starved the sinks there (87 uA instead of
100 uA) and gained under 1 uV.

The degenerated sinks also lost the excess current of the plain mirror (0.3% at
tt, 0.6% at ss and 125 C). M5 and M7 followed, and the settling margin at ss_hot
fell from 6.33 to 5.59 ns. The PMOS diode was narrowed from 120 to 119.64 um (it is
now split into the 23.69 and 96.19 um diodes of the two lines), which put M5 and M7
back at their tt currents, so power at tt is again 2.693 mW and the
rising step at tt is unchanged (+0.91 and -0.74 mV, 20.58 ns). At ss_hot the
margin is 5.90 ns.

A filter on the NMOS gate line must settle within the start-up window, which
limits it to a few tens of ns. 50 kohm with 1 pF gave 152.0 uV at tt and 163.7 uV
at ff, against 148.8 and 160.1 uV with the degeneration.

Budget
------

The budget is set by stage on the weighted estimate, at the worst corner, against
a design target of 140 uV. Every term is the root sum of squares of its weighted
track and hold parts. kT/C of Cs (31.3 uV at 125 C for 5.5 pF) sits inside the
switches' and the amplifier's track terms, and is listed for reference only.

.. list-table:: Budget against the runs at 125 C
   :header-rows: 1

   * - Term
     - Target (uV)
     - tt, 65db7c5 (uV)
     - ff, 65db7c5 (uV)
     - ff, 0d8234a (uV)
     - ff, 21022af, Cs of 4 pF (uV)
   * - First stage
     - 80
     - 77.3
     - 83.9
     - 83.9
     - 92.4
   * - Second stage
     - 78
     - 71.8
     - 77.8
     - 78.3
     - 85.7
   * - Bias lines
     - 25
     - 33.0
     - 35.4
     - 26.8
     - 29.9
   * - Nulling resistor and Cc
     - 45
     - 46.6
     - 48.9
     - 49.1
     - 54.1
   * - Switches
     - 30
     - 25.9
     - 26.3
     - 26.3
     - 33.1
   * - Sources (vcm through 1 kohm, input)
     - 55
     - 60.3
     - 64.9
     - 64.4
     - 68.9
   * - Total
     - 138
     - 137.0
     - 147.4
     - 145.7
     - 160.1

The runs are ``signoff run signoff/censettle.toml`` of 65db7c5 and 0d8234a and
``signoff sim signoff/censettle.toml noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--at temp=125`` of 21022af. The bias lines are over their target of 25 uV since the
tail has its own 20 uA diode, and the total stays inside the limit.

The largest weighted terms at ff in the run of 0d8234a (track, hold) are the vcm
source (46.1 and 40.7 uV), M6 (36.0 and 41.7), M7 (32.7 and 36.5), the input pair
(33.9 + 31.0 and 32.9 + 28.1), M4 and its source resistor (about 21 and 20 each)
and S4 (20.6 in track). Every track term carries the weight, so the levers below
act through k as much as through the sources themselves.

- vcm. The vcm source's noise reaches the output in both phases with weight k,
  and is close to kT/C of the vcm node (1.3 pF of MIM and the pair's gate). A
  second plate gave 156.8 uV at ff, but the pair's kick at the end of the slew
  then recovers too slowly. The rising step at tt settled in 37.16 ns instead of
  20.58 ns, and the code-5 step at ss_hot kept 0.85 ns of margin. vcm stays at one
  plate.
- Cs. With the degenerated bias and the old sampler, Cs of 4.5 pF gave k of 1.373
  and 154.1 uV at ff, and 5 pF gave k of 1.336 and 149.2 uV, but 5 pF put the
  rising step at tt and code 8 at +6.06 mV. On the bootstrapped sampler, whose
  bottom plate carries less load, 5 pF read 150.2 uV at ff and 5.5 pF 145.8 uV,
  and the trim settles every corner with 5.5 pF. Cs is 5.5 pF.
- Input pair length. At L = 0.6 um (schematic amplifier) k falls to 1.297 and ff
  reads 147.4 uV against 157.5 uV at L = 0.8 um, but the DC gain at ff and 125 C
  falls to 1506, under the 2000 of its row. With Cs of 5 pF as well, ff reads
  138.6 uV and tt 130.0 uV (schematic amplifier).

Earlier estimates
-----------------

Before the weight entered the bench, the ``signoff run`` of 6e04027 gave 133.9 uV
at tt and 141.5 uV at ff, both at 125 C and with k = 1. The same decks with the
measured weight read 156.5 uV at tt, 147.4 uV at ss and 167.9 uV at ff. The
breakdown of the first circuit (313 uV at tt) set the first budget by stage, with
Cc at 8 pF, 4.9 pF of MIM on vout, M6's source degeneration and the mirror's
source resistors as its levers.
