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

Channel model
-------------

The model bench (``signoff sim signoff/phasor.toml model --corner CORNER``)
simulates every block at the corner as it is loaded in the channel: the hybrid
with its isolated port on its 50 ohm rppd, the PIVA in each sign, both VGA
stages at every code in each direction with their bias from the extracted
dacs, and the Wilkinson. vga and dacs are extracted, the other blocks are
schematics. Each block state is written as a Touchstone file, read back with
scikit-rf and connected into each table state, so the loading between blocks
is kept exactly. The same bench runs the 32 table states on the whole channel
at the corner. One run takes 2.5 to 3.7 minutes of one core.

The table below compares the RMS phase error at 28 GHz with the typical
tables. ``rms_phase_agreement_deg`` is the larger difference of the two
directions, limited to 1 deg at tt. The retrimmed figures are the RMS phase
error on the model after the tables are searched again on the model at that
corner, with the selection of ``make tables`` over all 4 sign pairs and 256
code pairs.

.. list-table:: Model against transistors at 28 GHz, ``model`` bench
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - TX RMS phase, model / transistors (deg)
     - 1.504 / 1.505
     - 0.968 / 0.970
     - 1.004 / 1.005
     - 2.332 / 2.332
   * - RX RMS phase, model / transistors (deg)
     - 1.305 / 1.304
     - 1.981 / 1.982
     - 2.158 / 2.159
     - 2.466 / 2.466
   * - Agreement (deg)
     - 0.0005
     - 0.0016
     - 0.0015
     - 0.0004
   * - Retrimmed RMS phase, TX / RX (deg)
     - 1.50 / 1.50
     - 0.90 / 1.33
     - 0.77 / 1.28
     - 1.17 / 1.15

The typical tables hold only near 28 GHz. The RMS errors over the band
at tt, from the model, are listed below. The largest is 14.8 deg (RX at 30 GHz,
ss_cold).

.. list-table:: RMS phase and gain error over the band at tt, typical tables, ``model`` bench
   :header-rows: 1

   * - Frequency (GHz)
     - 26
     - 27
     - 28
     - 29
     - 30
   * - TX phase (deg)
     - 7.08
     - 3.88
     - 1.50
     - 6.06
     - 12.15
   * - TX gain (dB)
     - 0.54
     - 0.29
     - 0.11
     - 0.31
     - 0.63
   * - RX phase (deg)
     - 5.78
     - 3.45
     - 1.30
     - 5.74
     - 12.95
   * - RX gain (dB)
     - 0.53
     - 0.29
     - 0.14
     - 0.31
     - 0.66

Error budget by block
---------------------

Each line of the budget searches its own tables on the model at 28 GHz, first
with every block ideal and then with one block real and the others ideal. An
ideal block is matched, isolated where the real block nearly is, and keeps
the real block's mean loss and reference phase. The ideal hybrid splits
exactly -3 dB in quadrature, the ideal PIVA gives exactly 0 or 180 deg, the
ideal VGA has a gain in proportion to its code at the full-code phase, with
no reverse gain, and the ideal Wilkinson sums I and Q equally. Note that a
real hybrid or Wilkinson between matched blocks shows only its own
transmission error, so the Wilkinson line equals the quantisation line. A
line can fall below the quantisation line where the real block's gain law
gives the search better code pairs than the linear law.

.. list-table:: RMS error at 28 GHz with one block real, tt, ``model`` bench
   :header-rows: 1

   * - Real block
     - TX phase (deg)
     - TX gain (dB)
     - RX phase (deg)
     - RX gain (dB)
   * - None (quantisation)
     - 1.07
     - 0.05
     - 1.07
     - 0.05
   * - Hybrid
     - 1.05
     - 0.16
     - 1.05
     - 0.16
   * - PIVA
     - 1.22
     - 0.15
     - 1.22
     - 0.15
   * - VGA
     - 1.46
     - 0.11
     - 1.45
     - 0.11
   * - Wilkinson
     - 1.07
     - 0.05
     - 1.07
     - 0.05

Supply ripple from the model
----------------------------

The model predicts the sidebands of every table state from the ripple bench's
30 mVpp, 100 MHz square wave. Each block's S-parameters are simulated at
the supply 15 mV either side of nominal, and an AC run from the supply gives
the response of the bias nodes at 100, 300 and 500 MHz. The PIVA takes the
supply only through its switch gates, so its static change is scaled by the
gate's response. The VGA stage's change is split three ways. The model's vga
deck runs a copy of vga_stage whose two drain feed coils take the supply from
their own pin, and a 15 mV step of the feeds alone gives the drain's share,
which follows the supply at every harmonic. A 2% step of the reference gives
the change per volt of VGS of the common-source device, which is scaled by the
gate's response. The cascode gate takes the rest of the static change, since
it follows the supply one to one at DC, and is scaled by its own node's
response. Even orders vanish for the symmetric square wave.

Note that a lower threshold of the cascode fingers cannot stand in for a
higher cascode gate. It reproduces the cascode's current, gm and gds, but not
its gate-drain overlap charge, which sets part of the output capacitance. The
split that took the drain as the rest of the static change therefore put that
error on the part that follows the supply at 100 MHz, and read as much as
5 dB below the ripple bench.

The model's sideband of each direction's max-gain state stands beside the
ripple bench's in the stretch rows ``model_tx_ripple_sideband`` and
``model_rx_ripple_sideband``, and ``python3 -m phasor.compare`` prints the
difference at each corner from a sign-off run. The table below gives the
model from ``signoff sim signoff/phasor.toml model --corner CORNER --samples 0``
on this revision, beside the ripple bench from ``signoff sim
signoff/phasor.toml ripple --corner CORNER``. The ripple bench figures were
taken before the model's split was changed, which leaves the design and that
bench as they were. Runs at ss_cold and ff_cold on this revision gave the
same figures to 0.1 dB. Both use the extracted vga and dacs, and
both benches name the same max-gain states. The model lies within 0.4 dB of
the ripple bench where the max-gain state drives one branch (tt TX, ff_cold),
and 1.0 to 1.8 dB below it where both PIVAs invert and both branches carry the
carrier (tt RX and the slow corners). The cause of that gap is not known, so
the model ranks the states but does not replace the ripple bench.

.. list-table:: Sideband of the max-gain state (dBc), model / ripple bench
   :header-rows: 1

   * - Direction
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - TX
     - -46.1 / -46.2 (state 0)
     - -43.5 / -41.9 (state 10)
     - -44.3 / -42.5 (state 10)
     - -45.1 / -45.3 (state 0)
   * - RX
     - -44.5 / -43.5 (state 11)
     - -43.9 / -42.7 (state 11)
     - -44.5 / -43.4 (state 11)
     - -44.9 / -44.5 (state 0)

The model's worst table state lies at -43.5 dBc (TX, state 10) and -43.6 dBc
(RX, state 14) at tt, and at -43.1 dBc (TX, state 11) and -43.2 dBc (RX,
state 15) at ss_cold.
