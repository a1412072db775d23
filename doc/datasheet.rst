jerboa-phasor datasheet
=======================

jerboa-phasor is a 28 GHz, 4-bit bidirectional active vector-sum phase
shifter for one element channel of a phased array, on IHP SG13G2 at 1.2 V.
The VGAs and the DACs are drawn and extracted, and every channel figure on
this page is simulated with them extracted. The hybrid, the PIVAs and the
Wilkinson are schematics with estimated wire loads. Each table names the run
that made it.

Channel
-------

The channel figures come from ``signoff sim signoff/phasor.toml states
--corner CORNER`` at each corner, on the channel with the extracted core, at
28 GHz with the typical tables of this revision and no trim. The README's
table lists every row. The plot below shows each state's phase error and
gain at the four corners, made from the same runs by
``tools/plot_states.py``.

.. image:: states.png

The phase error of a state is its phase relative to state 0 less k x 22.5
degrees. The tables were searched at tt, so at the other corners every state
carries the drift of the VGA's gain law and phase with the corner (see the
design notes). The same states lead or lag at both slow corners.

Blocks
------

The block figures come from the block benches, run on this revision with
``make block BENCH=benches/blocks/NAME.sp CORNER=CORNER``, in 50 ohm at
28 GHz. The passive blocks and the DACs are schematic figures. The VGA stage
runs on the drawn vga, extracted and with its fingers merged back into the
schematic's devices (``VIEW=extracted``).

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

.. list-table:: VGA stage on the extracted vga, ``make block BENCH=benches/blocks/vga_stage.sp VIEW=extracted`` (ibias from a bench current source)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Budget, typical / worst
   * - Full-code gain (dB)
     - +4.13
     - +3.75
     - +2.12
     - +5.00
     - +4 / +2
   * - Code-0 residual below full code (dB)
     - 43.2
     - 43.1
     - 41.7
     - 43.3
     - 40 / 35
   * - Phase spread, codes 1 to 15 (deg)
     - 29.0
     - 32.5
     - 24.6
     - 30.8
     - 15
   * - Worst match, every code, both ports (dB)
     - -12.4
     - -11.6
     - -11.6
     - -11.8
     - -14 / -12
   * - Full-code current (mA)
     - 8.98
     - 8.14
     - 8.55
     - 9.38
     - 8 to 12
   * - Least mu, 1 to 60 GHz
     - 1.00006
     - 1.00008
     - 1.00008
     - 1.00005
     - above 1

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

The VGA stage misses its phase-spread budget and, by up to 0.4 dB, its worst
match budget. The channel still meets its phase, gain and match rows because
the tables are searched on the whole channel. The least mu falls at 1 GHz,
where the DC-blocked stage is nearly lossless and reflective.

Drawn core
----------

vga and dacs are drawn by ``layout/core.tcl`` in Magic on the kit's device
generators (``make layout``), and ``signoff run signoff/core.toml`` checks
both in DRC and LVS and extracts them. The channel places vga twice.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Contents
   * - vga
     - 166.1 x 497.1
     - TX and RX cascode rows cross-placed, bias copy, direction logic and
       about 76 pF of MIM bias decoupling
   * - dacs
     - 103.7 x 42.8
     - I and Q unit sinks in one common-centroid array with dummies

.. image:: layout_vga.png

.. image:: layout_dacs.png

Error budget by block
---------------------

The split of the phase and gain error by block comes from the model, which is
not built yet.
