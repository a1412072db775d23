jerboa-phasor datasheet
=======================

jerboa-phasor is a 28 GHz, 4-bit bidirectional active vector-sum phase
shifter for one element channel of a phased array, on IHP SG13G2 sg13_lv MOS
at 1.2 V. It steers 360 degrees in 16 steps of 22.5 degrees, in transmit from
``rf_com`` to ``rf_ant`` and in receive the reverse, over one RF path. A
quadrature hybrid splits the signal into I and Q, a reflective phase inverter
(PIVA) in each branch sets its sign, a bidirectional cascode VGA in each
branch sets its magnitude, and a Wilkinson combiner sums the two vectors. Each
VGA holds two cascodes back to back, and the direction bit biases one of them,
so no T/R switch is needed. A 4-bit current DAC biases each VGA.

The VGAs and the DACs are drawn and extracted, and every channel figure on
this page is simulated with them extracted (vga with its fingers merged back
into the schematic's devices). The hybrid, the PIVAs and the Wilkinson are
schematics with estimated wire loads, and coils are the project's lumped
model. Each figure names the run that made it and whether it comes from the
model, the schematic or the extracted layout.

A coil has a Q of 15 at 27 C and 28 GHz. At 28 GHz the current flows in a
skin about 0.5 um deep in the 3 um TopMetal2, so the coil's series resistance
goes as the square root of the metal's resistivity and takes half of its
temperature coefficient (3800 ppm/K from 27 C for the TopMetal2 sheet
resistance in the SG13G2 Process Specification, section 2.13, Resistances,
Line Width Deltas, Temperature Coefficients). Q is then about 17.2 at -40 C and 13.1 at 105 C.
This law is an estimate, since no coil has been drawn or measured. The
figures on this page were simulated with a Q of 15 at every temperature, and
will be rerun on the law. At 27 C the law leaves the resistance as it was,
and the states bench (``signoff sim signoff/phasor.toml states --corner tt``)
and the PIVA block bench at tt on commit b15ec8c, which holds the law, repeat
their tt figures on this page.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - rf_com
     - RF, 50 ohm
     - Common port, transceiver side. TX input, RX output.
   * - rf_ant
     - RF, 50 ohm
     - Antenna port. TX output, RX input.
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 V to 1.32 V.
   * - iref
     - current in
     - 20 uA reference from the system, into an on-chip NMOS diode.
   * - tx
     - CMOS in
     - 1 biases the TX cascodes, 0 the RX cascodes.
   * - inv_i, inv_q
     - CMOS in
     - PIVA sign of each branch.
   * - code_i[3:0], code_q[3:0]
     - CMOS in
     - DAC codes. Code 0 turns its VGA off.

The control inputs are static CMOS levels between vss and vdd. Every bench
drives them through 1 kohm with 100 ps edges, and you should drive them from
registers, as phase_ctrl does.

Control
-------

phase_ctrl (``rtl/phase_ctrl.sv``) is the channel's control logic, to be
placed beside it in the beamformer's digital block. It holds the two 16-entry
phase tables and drives every control pin from a register.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 100 MHz clock
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - phase[3:0]
     - in
     - Phase state k, for a relative phase of k x 22.5 degrees
   * - tx_mode
     - in
     - Direction of the state, 1 for TX
   * - update
     - in
     - Strobe, sampled on the rising clk edge
   * - tx, inv_i, inv_q, code_i[3:0], code_q[3:0]
     - out
     - Channel controls, from registers

To set a state, you present phase and tx_mode and hold update high for one
clock cycle. On that rising clk edge, phase_ctrl registers tx_mode as tx and
the table entry of phase in that direction as the signs and codes. A change
of phase or tx_mode without update changes nothing. Reset clears every
output, which selects receive with both VGAs off and the channel quiet, so
hold rst_n low until the supply and iref are up. The tables are in
``rtl/phase_table.svh``, which ``make tables`` generates from
``tables/phase_table.ngs``.

In the ``make test`` run on commit aadf87c, phase_ctrl passed its Icarus
bench against the tables read from ``tables/phase_table.ngs`` with no
failure and no unknown output after reset. The stock OpenROAD flow on
ihp-sg13g2 routed it with no violation, and the routed design, timed at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate, has
6.96 ns of setup slack (slow) and 0.18 ns of hold slack (fast) at 100 MHz.

The channel settles after each strobe within the times below. They come from
the stepping and switch benches of the ``make test`` run named under
Performance, on the channel with the extracted vga and dacs. In the stepping
bench phase_ctrl runs in Icarus through ngspice's d_cosim and drives the
transistor channel through 1 kohm with 100 ps edges, and the switch bench
switches tx alone. Each time runs from the
clock edge (or the reset edge) until the supply current and the bias nodes of
each branch turned on stay within 2% of their step (stepping) or of their
final value (switch). No carrier is applied. With the carrier on, gain and
phase settle within 0.2 dB and 2 degrees 54 to 72 ns after a direction
change at tt and ss_hot (``make switch-carrier``, recorded in
``doc/records/switch_carrier.txt`` on commit 579b160).

.. list-table:: Settling after each step, ``stepping`` and ``switch`` benches
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Reset to the RX max-gain state (ns)
     - 44
     - 55
     - 64
     - 36
   * - RX max-gain state to TX state 4 (ns)
     - 45
     - 55
     - 56
     - 36
   * - Reset from TX state 4 (ns)
     - 24
     - 23
     - 36
     - 14
   * - tx switched alone, TX / RX (ns)
     - 44 / 45
     - 55 / 55
     - 56 / 56
     - 36 / 36

The stepping bench also checks that every control pin reaches its table
level and that the supply current after each step matches that of the same
entry held by sources, and counts no miss at any corner. In reset, with both
VGAs off, the channel draws 0.69 mA at tt, 0.56 mA at ss_cold, 0.34 mA at
ss_hot and 1.30 mA at ff_cold. The RX max-gain state draws 12.39 mA at tt.

The phase tables below map each state to the two signs and the two codes.
They were searched at tt on the whole channel with the extracted core, and
the same tables hold at every corner with no trim.

.. list-table:: Phase tables, ``tables/phase_table.ngs``
   :header-rows: 1

   * - State
     - TX inv_i / inv_q
     - TX code_i / code_q
     - RX inv_i / inv_q
     - RX code_i / code_q
   * - 0 (0 deg)
     - 0 / 0
     - 15 / 0
     - 0 / 1
     - 15 / 0
   * - 1 (22.5 deg)
     - 0 / 0
     - 11 / 4
     - 0 / 0
     - 11 / 5
   * - 2 (45 deg)
     - 0 / 0
     - 8 / 9
     - 0 / 0
     - 8 / 9
   * - 3 (67.5 deg)
     - 0 / 0
     - 4 / 14
     - 0 / 0
     - 4 / 14
   * - 4 (90 deg)
     - 1 / 0
     - 0 / 14
     - 1 / 0
     - 0 / 14
   * - 5 (112.5 deg)
     - 1 / 0
     - 4 / 11
     - 1 / 0
     - 5 / 11
   * - 6 (135 deg)
     - 1 / 0
     - 9 / 8
     - 1 / 0
     - 10 / 8
   * - 7 (157.5 deg)
     - 1 / 0
     - 14 / 4
     - 1 / 0
     - 15 / 4
   * - 8 (180 deg)
     - 1 / 1
     - 14 / 0
     - 1 / 1
     - 15 / 0
   * - 9 (202.5 deg)
     - 1 / 1
     - 11 / 4
     - 1 / 1
     - 12 / 4
   * - 10 (225 deg)
     - 1 / 1
     - 8 / 9
     - 1 / 1
     - 8 / 9
   * - 11 (247.5 deg)
     - 1 / 1
     - 4 / 14
     - 1 / 1
     - 5 / 15
   * - 12 (270 deg)
     - 0 / 1
     - 0 / 14
     - 0 / 1
     - 0 / 15
   * - 13 (292.5 deg)
     - 0 / 1
     - 4 / 11
     - 0 / 1
     - 4 / 11
   * - 14 (315 deg)
     - 0 / 1
     - 9 / 8
     - 0 / 1
     - 9 / 8
   * - 15 (337.5 deg)
     - 0 / 1
     - 14 / 4
     - 0 / 1
     - 15 / 4

Operating conditions
--------------------

Every figure on this page is simulated at the four corners below. The
passives (rppd, cap_cmim) take their worst-case models at the slow corners
and their best-case models at the fast one. The mismatch runs are 10 fixed
seeds at tt and at ss_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
   * - tt
     - typical
     - 1.20
     - 27
   * - ss_cold
     - slow
     - 1.08
     - -40
   * - ss_hot
     - slow
     - 1.08
     - 105
   * - ff_cold
     - fast
     - 1.32
     - -40

Performance
-----------

The figures below come from ``make test`` (``signoff run
signoff/phasor.toml``) on a clean clone of commit aadf87c, at 28 GHz with
the typical tables and no trim, on the channel with the extracted vga and
dacs. signoff labels these rows "on the schematic", because the channel's
top level and its passive blocks are schematics. The stretch rows gate
nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
   * - States steered, TX / RX
     - 16 / 16
     - 16 / 16
     - 16 / 16
     - 16 / 16
     - 16
   * - RMS phase error, TX / RX (deg)
     - 1.51 / 1.30
     - 0.97 / 1.98
     - 1.01 / 2.16
     - 2.33 / 2.47
     - at most 6
   * - RMS gain error, TX / RX (dB)
     - 0.11 / 0.14
     - 0.25 / 0.27
     - 0.29 / 0.29
     - 0.19 / 0.22
     - at most 1.0
   * - Average gain, TX / RX (dB)
     - -5.4 / -5.3
     - -5.8 / -5.7
     - -7.6 / -7.5
     - -4.1 / -4.1
     - at least -12
   * - Common port reflection, every state (dB)
     - -15.9
     - -16.3
     - -17.0
     - -15.0
     - at most -10
   * - Antenna port reflection, every state (dB)
     - -14.2
     - -10.8
     - -12.0
     - -13.6
     - at most -8
   * - TX input P1dB, max-gain state (dBm)
     - above -0.01
     - above -0.01
     - above -0.01
     - above -0.01
     - at least -6
   * - Ripple sideband, TX / RX max-gain state (dBc)
     - -46.2 / -43.5
     - -41.9 / -42.7
     - -42.5 / -43.4
     - -45.4 / -44.6
     - at most -40
   * - Gain supply sensitivity, TX / RX (dB/V)
     - 2.6 / 2.7
     - 3.7 / 3.2
     - 2.9 / 2.6
     - 3.1 / 3.3
     - at most 5
   * - Phase supply sensitivity, TX / RX (deg/V)
     - 18.9 / 16.6
     - 18.0 / 16.2
     - 15.7 / 16.4
     - 20.8 / 19.6
     - at most 30
   * - Code-0 residual, TX / RX (dB)
     - -40.2 / -40.2
     - -39.8 / -39.7
     - -38.4 / -38.3
     - -40.3 / -40.4
     - at most -35
   * - Least mu, channel, 1 to 60 GHz
     - 1.0013
     - 1.0016
     - 1.0016
     - 1.0011
     - above 1
   * - Least mu, VGA stage alone
     - 1.00006
     - 1.00008
     - 1.00008
     - 1.00005
     - above 1
   * - Full-code VDS less VDSAT, M1 / replica (mV)
     - 170 / 176
     - 25 / 43
     - 27 / 46
     - 303 / 291
     - at least 0
   * - Direction change settling, TX / RX (ns)
     - 44 / 45
     - 55 / 55
     - 56 / 56
     - 36 / 36
     - at most 100
   * - Step from reset to RX / RX to TX (ns)
     - 44 / 45
     - 55 / 55
     - 64 / 56
     - 36 / 36
     - at most 100
   * - Reset settling (ns)
     - 24
     - 23
     - 36
     - 14
     - at most 100
   * - Stepping failures
     - 0
     - 0
     - 0
     - 0
     - 0
   * - RX noise figure, stretch, estimate (dB)
     - 12.3
     - 11.8
     - 14.5
     - 10.8
     - at most 12
   * - RMS phase error retrimmed on the model, TX / RX, stretch (deg)
     - 1.50 / 1.50
     - 0.90 / 1.33
     - 0.77 / 1.28
     - 1.17 / 1.15
     - at most 2
   * - Model sideband, TX / RX max-gain state, stretch (dBc)
     - -46.1 / -44.5
     - -43.5 / -43.9
     - -44.3 / -44.5
     - -45.1 / -44.9
     - at most -40

Over the 10 mismatch seeds, the worst RMS phase error is 2.13 deg TX and 1.94 deg RX at tt, and
1.65 deg TX and 2.62 deg RX at ss_hot (limit 6 deg). The
worst-state supply current is 12.39 mA at tt (limit 26 mA), from a
transient of each of the 32 table entries.

The plot below shows each state's phase error and gain at 28 GHz at the four
corners, from the same run (``make datasheet-plots``). The phase error of a
state is its phase relative to state 0 less k x 22.5 degrees. The tables
were searched at tt, so at the other corners every state carries the drift
of the VGA's gain law and phase with the corner. The same states lead or lag
at both slow corners.

.. image:: states.png

The typical tables are centred on 28 GHz. The next plot shows the RMS phase
and gain error of each direction from 26 to 30 GHz with those tables, from
the model at each corner of the same run.

.. image:: model_band.png

The last plot shows the worst sideband of every table state of both
directions that the model predicts from the supply square wave of the ripple
row (30 mVpp, 100 MHz, 100 ps edges), at each corner of the same run. The
ripple bench simulates only the max-gain state of each direction on
transistors (see Supply ripple from the model).

.. image:: model_sidebands.png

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
at the corner. Every model figure on this page comes from the model bench of
the ``make test`` run on commit aadf87c, where one corner took 3.4 to 4.0
minutes of one core.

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
     - 2.467 / 2.466
   * - Agreement (deg)
     - 0.0006
     - 0.0017
     - 0.0015
     - 0.0005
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

The model's sideband of each direction's max-gain state stands beside the
ripple bench's in the stretch rows ``model_tx_ripple_sideband`` and
``model_rx_ripple_sideband``, and ``make test`` ends by printing the
difference at each corner (``python3 -m phasor.compare``). The table below
gives both from the same run. Both benches name the same max-gain states. The
model lies within 0.4 dB of the ripple bench where the max-gain state is
state 0, with the I branch alone at full code (TX at tt and ff_cold, RX at
ff_cold), and 1.0 to 1.9 dB below it where the max-gain state drives both
branches with both PIVAs inverting (states 10 and 11, RX at tt and both
directions at the slow corners). The cause of that gap is not known, so the model ranks the states
but does not replace the ripple bench.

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
     - -45.1 / -45.4 (state 0)
   * - RX
     - -44.5 / -43.5 (state 11)
     - -43.9 / -42.7 (state 11)
     - -44.5 / -43.4 (state 11)
     - -44.9 / -44.6 (state 0)

The model's worst table state lies at -43.5 dBc (TX, state 10) and -43.6 dBc
(RX, state 14) at tt, and at -43.1 dBc (TX, state 11) and -43.2 dBc (RX,
state 15) at ss_cold, the worst corner. ``make ripple-all-states`` runs every
table state on transistors at ss_cold and ff_cold, and its record (on commit
579b160) puts every state below -41.4 dBc.

Blocks
------

The block figures come from the block benches, run on commit 362eaef with
``make block BENCH=benches/blocks/NAME.sp CORNER=CORNER``, in 50 ohm at
28 GHz. The passive blocks and the DACs are schematic figures. The VGA stage
runs on the drawn vga, extracted and with its fingers merged back into the
schematic's devices (``VIEW=extracted``). The second keep-alive stack that
vga_stage gained since then is off while en is high, as the VGA stage bench
holds it, and the block benches were not run again.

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

Open items
----------

No row of the specification stands open in ``signoff/pending``. These
figures and limits of the design are still open, and you should take them
into account:

- The RX noise figure, a stretch row estimated from .noise, is 12.3 dB at
  tt and 14.5 dB at ss_hot against an aim of 12 dB. The Wilkinson split
  and the PIVA and hybrid losses lie ahead of the only gain stage.
- The model's ripple sidebands agree with the ripple bench within 0.4 dB
  where the max-gain state is state 0 (TX at tt and ff_cold, RX at
  ff_cold), but read 1.0 to 1.9 dB optimistic where it drives both branches
  with both PIVAs inverting (RX at tt, both directions at the slow corners). Use the model to rank the
  states, and the ripple bench for the figure.
- The table search now predicts with the model, and on commit bb5ce6c it
  chose another RX table (1.50 deg and -5.47 dB at tt on the whole channel)
  than the committed one (1.30 deg and -5.28 dB). The committed tables, from
  the earlier search, are kept, so ``make tables`` no longer reproduces the
  RX table.
- The DAC reference charge balance (``spice/ref_balance.spice``) and the
  second keep-alive stack of each VGA (``spice/vga_stage.spice``) are
  schematic devices beside the drawn core, with estimated wire loads. They
  are not drawn yet, so DRC and LVS of the core do not cover them. The
  model's VGA deck biases its stages from dacs without the charge balance,
  which carries no DC current.
- The routed phase_ctrl has had no DRC or LVS.
- The block tables above load each block with 50 ohm, not with its
  neighbours. The channel benches and the model load every block as in the
  channel.
- ``layout/core.tcl`` is about 1,400 lines. It flattens the cascode devices
  that the kit's generator places and redraws their contacts.
