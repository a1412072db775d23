jerboa-phasor datasheet
=======================

jerboa-phasor is a 28 GHz, 4-bit bidirectional active vector-sum phase
shifter for one element channel of a phased array, on IHP SG13G2 at 1.2 V.
Every figure on this page is a schematic figure: no block is drawn or
extracted yet. Each table names the run that made it.

Channel
-------

The channel figures come from ``signoff run signoff/phasor.toml`` at 28 GHz
with the typical tables and no trim. The README's table lists every row; the
plot below shows each state's phase error and gain at the four corners, made
from the same run by ``tools/plot_states.py``.

.. image:: states.png

The phase error of a state is its phase relative to state 0 less k x 22.5
degrees. The tables were searched at tt, so at the other corners every state
carries the drift of the VGA's gain law and phase with the corner (see the
design notes). The same states lead or lag at both slow corners.

Blocks
------

The block figures come from the block benches, run on this revision with
``make block BENCH=benches/blocks/NAME.sp CORNER=CORNER``, in 50 ohm at
28 GHz. The VGA stage was run at tt, ss_hot and ff_cold only.

.. list-table:: Passive blocks
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Budget, typical / worst
   * - Hybrid excess loss, thru / cpl (dB)
     - 0.34 / 0.32
     - 0.49 / 0.21
     - 0.49 / 0.21
     - 0.18 / 0.46
     - 1.0 / 1.3
   * - Hybrid I/Q balance (dB)
     - 0.03
     - 0.28
     - 0.28
     - 0.28
     - 0.2 / 0.4
   * - Hybrid quadrature (deg)
     - 90.7
     - 90.6
     - 90.6
     - 90.8
     - 90 +- 1 / 90 +- 2
   * - PIVA loss, inv low / high (dB)
     - 2.36 / 2.52
     - 2.66 / 2.65
     - 3.00 / 2.68
     - 2.08 / 2.41
     - 3.0 / 3.8
   * - PIVA sign step (deg)
     - 180.5
     - 181.0
     - 180.6
     - 178.9
     - 180 +- 1.5 / 180 +- 3
   * - PIVA sign step magnitude (dB)
     - 0.16
     - 0.01
     - 0.33
     - 0.33
     - 0.2 / 0.4
   * - Wilkinson excess loss (dB)
     - 0.57
     - 0.61
     - 0.61
     - 0.53
     - 0.7 / 0.9
   * - Wilkinson worst match (dB)
     - -29.0
     - -23.5
     - -23.4
     - -30.8
     - -22 / -20

.. list-table:: VGA stage, ``benches/blocks/vga_stage.sp`` (ibias from a bench current source)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Budget, typical / worst
   * - Full-code gain (dB)
     - +0.88
     - -2.47
     - +1.90
     - +4 / +2
   * - Code-0 residual below full code (dB)
     - 24.2
     - 21.0
     - 25.4
     - 40 / 35
   * - Phase spread, codes 1 to 15 (deg)
     - 42.2
     - 36.4
     - 44.4
     - 15
   * - Worst match, every code, both ports (dB)
     - -13.0
     - -11.5
     - -11.8
     - -14 / -12
   * - Full-code current (mA)
     - 9.65
     - 8.40
     - 9.99
     - 8 to 12

.. list-table:: DACs, ``benches/blocks/dacs.sp``
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Full-code current, each DAC (uA)
     - 304.8
     - 299.0
     - 299.6
     - 314.5
   * - Worst DNL / INL (LSB)
     - 0.003 / 0.011
     - 0.005 / 0.018
     - 0.005 / 0.019
     - 0.002 / 0.008
   * - Supply current, both at code 15 (uA)
     - 610
     - 598
     - 599
     - 629

The VGA misses its gain, residual, phase-spread and match budgets on its own,
and the channel still meets its phase, gain and match rows because the table
search works on the whole channel. The residual and the supply sensitivity
are open in ``signoff/pending``.

Error budget by block
---------------------

The split of the phase and gain error by block comes from the model, which is
not built yet.
