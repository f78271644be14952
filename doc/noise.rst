Noise
=====

The held output's noise is estimated from two closed-loop ``.noise`` runs at
125 C, one in track (across Cs) and one in hold (at the output), integrated from
1 kHz to 10 GHz and added in power with the kT/C of Cs. ngspice has no periodic
noise analysis and its devices are silent in transient, so the figure is an
estimate. The ``noise`` bench prints every device's integrated term and one term
per stage in each phase, so that the budget below can be checked against a run.

Budget
------

The budget was set by stage before the amplifier was sized again, from the
breakdown of the first circuit (313 uV at tt), and adds up to 121 uV in power
against a design target of 130 uV and the limit of 150 uV.

- First stage, about 2 NF kT/(beta Cc) in each phase. With Cc at 8 pF, beta
  about 0.72 in hold and a noise factor of 1.3 (a degenerated mirror), this is
  about 50 uV a phase. Target 75 uV for both phases.
- Second stage, about kT/C_L (gamma6 + gamma7 gm7/gm6) in each phase. C_L is
  about 6.5 pF in hold (4.9 pF of MIM on vout, the converter's 1 pF and the
  wiring), M6's source degeneration brings its excess factor from about 2.7 to
  1.9, and gm7 is kept below gm6. About 48 uV a phase, target 60 uV.
- Bias line, target 25 uV. vbp is filtered to vdd by 2 kohm of ``res_high_po``,
  the diode's 1 kohm and about 12 pF (MIM and the gates of M5 and M7), a pole
  near 5 MHz, below the hold loop's crossover of about 47 MHz.
- Nulling resistor and its switches, target 40 uV.
- Sampling switches and the converter's switch, target 30 uV.
- The bench's sources (vcm through 1 kohm, the input through 100 ohm), target
  32 uV. vcm is decoupled by 20.5 pF inside ``bias``.
- kT/C of Cs (4 pF), 37 uV at 125 C, fixed by the sampling capacitor.

Against the run
---------------

The run below is the schematic at tt and 125 C, code 8
(``signoff sim signoff/censettle.toml noise --corner tt --schematic``, run
``/tmp/me_g1``). Every term is the root sum of squares of its track and hold
parts.

.. list-table::
   :header-rows: 1

   * - Term
     - Target (uV)
     - Track (uV)
     - Hold (uV)
     - Both (uV)
   * - First stage
     - 75
     - 46.5
     - 58.6
     - 74.8
   * - Second stage
     - 60
     - 34.9
     - 49.2
     - 60.3
   * - Bias line
     - 25
     - 11.1
     - 20.9
     - 23.6
   * - Nulling resistor and Cc
     - 40
     - 26.6
     - 33.6
     - 42.9
   * - Switches
     - 30
     - 20.2
     - 16.3
     - 26.0
   * - Sources
     - 32
     - 24.7
     - 19.8
     - 31.7
   * - kT/C of Cs
     - 37
     -
     -
     - 36.8
   * - Total
     - 121
     - 72.5
     - 90.0
     - 115.6

The nulling resistor is 3 uV over its target and the sources 0.3 uV, and the
total stays 14 uV inside the design target. The worst corner is in the table
of the README, from the full sign-off run.
