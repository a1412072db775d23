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
This law is an estimate, since no coil has been drawn or measured. Every
channel figure on this page was simulated on it. The block tables under
Blocks predate it, as they say there.

The locked rows hold the vdd pin at the corner's supply from an ideal source.
The IP is also specified on the supply network described under Supply, where
the same rows are met with the pin fed through a bond wire.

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
     - 1.2 V nominal, 1.08 V to 1.32 V, through one bond wire of at most
       1 nH and 0.5 ohm (see Supply).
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

In the ``make test`` run on commit fae14fc, phase_ctrl passed its Icarus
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
     - 23
     - 23
     - 36
     - 15
   * - tx switched alone, TX / RX (ns)
     - 45 / 45
     - 55 / 55
     - 56 / 56
     - 36 / 36

The stepping bench also checks that every control pin reaches its table
level and that the supply current after each step matches that of the same
entry held by sources, and counts no miss at any corner. In reset, with both
VGAs off, the channel draws 0.69 mA at tt, 0.56 mA at ss_cold, 0.34 mA at
ss_hot and 1.30 mA at ff_cold. The RX max-gain state draws 12.38 mA at tt.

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

Supply
------

The IP is specified with one bond wire, 1 nH in series with 0.5 ohm, from
the vdd pin to a source at the corner's supply. The pin then sits 6.2 mV
below the source in the heaviest state at tt (12.4 mA) and 6.7 mV at
ff_cold (13.4 mA). vss is the ground of every
bench, and the inductance of each return inside the IP (40 pH) is part of
the circuit. The locked rows keep the pin at the corner's supply, and the
ripple bench keeps its square wave at the pin.

The decoupling below is inside the IP, at the upper levels around the drawn
core (``spice/vga_stage.spice`` and ``spice/phasor.spice``). Each VGA drain
feed returns to a rail of its own, because a rail shared by the two feeds
of a stage couples its ports around the VGA. The bulk capacitor on vdd is
damped by a series resistor near sqrt(1 nH / 50 pF), so its resonance with
the bond wire has a Q near 1.

.. list-table:: Decoupling inside the IP
   :header-rows: 1

   * - Where
     - Devices
     - Self-resonance
     - MIM area (um2)
   * - vdd, bulk
     - 50 pF (six cap_cmim plates) in series with 4.5 ohm (rppd) and a
       40 pH return
     - 3.6 GHz, damped to a Q of 0.2
     - 33,300
   * - vdd, at 28 GHz
     - three 0.8 pF cap_cmim, each with its own 40 pH return
     - 28.2 GHz
     - 1,590
   * - each of the four drain-feed rails
     - 2.0 ohm (rppd) from vdd, three 0.8 pF cap_cmim, each with its own
       40 pH return
     - 28.2 GHz
     - 1,590 each
   * - total
     -
     -
     - 41,200

Each rail drops up to 14 mV from vdd at full code (7.2 mA), which the
saturation rows include. The bond wire and the IP resonate at 0.67 to
0.71 GHz with a Q of 0.73 to 0.99 over the corners, from an AC run of the
network and the IP outside sign-off on commit e3f5b28 (extracted core).

You must provide a source at 1.08 to 1.32 V whose impedance at the far end
of the bond wire stays small beside the bond wire's own from DC to a few
GHz, and keep the bond wire at or below 1 nH and 0.5 ohm. Nothing more is
needed on the die for the channel's RF grounds. Channels that share one
bond wire draw their currents through the same inductance, which no bench
has simulated, so give each channel a wire of its own until the
four-element tile is judged.

The table below comes from the ``supply_states``, ``supply_stability``,
``kick`` and ``supply_impedance`` benches of the ``make test`` run on
commit fae14fc, on the channel with the extracted vga and dacs. The first
three feed the pin through the bond wire. The kick bench steps the source
by 30 mV and, in a second run, flips the I branch's PIVA sign, from each
direction's max-gain state, and compares the RMS of each probed node 11 to
17 ns after the kick with that 1 to 7 ns after it, each about its own
window's least-squares line, over the nodes whose early RMS is at least
10 uV. The impedance bench drives the pin from an ideal source without the
bond wire, whose resistance would hide a negative real part, in every
table state from 10 MHz to 60 GHz. All are own rows of the project.

.. list-table:: On the stated supply network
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
     - 1.53 / 1.34
     - 1.45 / 2.09
     - 0.82 / 2.05
     - 2.62 / 2.81
     - at most 6
   * - RMS gain error, TX / RX (dB)
     - 0.12 / 0.14
     - 0.29 / 0.32
     - 0.27 / 0.28
     - 0.19 / 0.22
     - at most 1.0
   * - Average gain, TX / RX (dB)
     - -5.8 / -5.7
     - -5.5 / -5.4
     - -8.9 / -8.8
     - -3.8 / -3.8
     - at least -12
   * - Common port reflection, every state (dB)
     - -16.2
     - -16.1
     - -17.9
     - -14.9
     - at most -10
   * - Antenna port reflection, every state (dB)
     - -15.3
     - -10.5
     - -13.5
     - -13.6
     - at most -8
   * - Code-0 residual, TX / RX (dB)
     - -40.2 / -40.2
     - -39.6 / -39.5
     - -37.8 / -37.8
     - -41.4 / -41.5
     - at most -35
   * - Least mu, channel, 1 to 60 GHz
     - 1.0022
     - 1.0025
     - 1.0029
     - 1.0017
     - above 1
   * - Kick ringing, late over early RMS
     - 0.048
     - 0.061
     - 0.064
     - 0.050
     - at most 0.1
   * - Least real part into the vdd pin, no network (ohm)
     - 0.130
     - 0.120
     - 0.144
     - 0.118
     - at least 0

The least mu above 5 GHz on the network is at least 1.0103 (ss_cold). The
kick's worst node is the I VGA's input after the RX supply step at tt,
ss_cold and ss_hot, and the TX gate-bias node dtx at ff_cold. At ss_hot
that node holds a 5.8 mV exponential tail of 5.0 ns, not ringing, which
alone would read about 0.13, and the pin's own 0.55 GHz response, which
dies within about 4 ns, fills the rest of its early window (kick bench at
ss_hot on commit c288957, the same circuit). The bench does not probe the
RC-only bias nodes mirror and vcg, whose settling tails of 6 to 12 ns read
0.34 under a linear trend at tt on commit 9a35241, before the decoupling,
because a supply resonance shows larger at the pin. The least real part of the impedance into the pin falls
at the series resonance of the 28 GHz capacitors, where the pin's
impedance is about 0.12 ohm. ``make kick`` records every figure of the kick
bench at the four corners in ``doc/records/kick.txt``.

Performance
-----------

The figures below come from ``make test`` (``signoff run
signoff/phasor.toml``) on a clean clone of commit fae14fc, at 28 GHz with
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
     - 1.54 / 1.33
     - 1.42 / 2.05
     - 0.80 / 2.02
     - 2.59 / 2.86
     - at most 6
   * - RMS gain error, TX / RX (dB)
     - 0.12 / 0.14
     - 0.28 / 0.31
     - 0.26 / 0.27
     - 0.19 / 0.22
     - at most 1.0
   * - Average gain, TX / RX (dB)
     - -5.7 / -5.6
     - -5.4 / -5.3
     - -8.8 / -8.7
     - -3.8 / -3.7
     - at least -12
   * - Common port reflection, every state (dB)
     - -16.2
     - -16.1
     - -17.9
     - -14.9
     - at most -10
   * - Antenna port reflection, every state (dB)
     - -15.3
     - -10.6
     - -13.6
     - -13.6
     - at most -8
   * - TX input P1dB, max-gain state (dBm)
     - above -0.01
     - above -0.01
     - above -0.01
     - above -0.00
     - at least -6
   * - Ripple sideband, TX / RX max-gain state (dBc)
     - -45.7 / -43.7
     - -43.0 / -43.0
     - -43.6 / -43.6
     - -44.9 / -44.7
     - at most -40
   * - Gain supply sensitivity, 100 MHz ripple half periods, TX / RX (dB/V)
     - 2.6 / 2.7
     - 3.7 / 3.3
     - 2.8 / 2.6
     - 3.1 / 3.3
     - at most 5
   * - Phase supply sensitivity, 100 MHz ripple half periods, TX / RX (deg/V)
     - 18.2 / 16.4
     - 18.4 / 16.1
     - 15.3 / 15.5
     - 20.9 / 20.0
     - at most 30
   * - Code-0 residual, TX / RX (dB)
     - -40.2 / -40.2
     - -39.8 / -39.7
     - -38.0 / -38.0
     - -40.5 / -40.7
     - at most -35
   * - Least mu, channel, 1 to 60 GHz
     - 1.0015
     - 1.0016
     - 1.0020
     - 1.0011
     - above 1
   * - Least mu, VGA stage alone
     - 1.00015
     - 1.00018
     - 1.00020
     - 1.00011
     - above 1
   * - Full-code VDS less VDSAT, M1 / replica (mV)
     - 169 / 176
     - 25 / 43
     - 27 / 46
     - 302 / 291
     - at least 0
   * - Direction change settling, TX / RX (ns)
     - 45 / 45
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
     - 23
     - 23
     - 36
     - 15
     - at most 100
   * - Stepping failures
     - 0
     - 0
     - 0
     - 0
     - 0
   * - RX noise figure, stretch, estimate (dB)
     - 12.5
     - 11.6
     - 15.2
     - 10.7
     - at most 12
   * - RMS phase error retrimmed on the model, TX / RX, stretch (deg)
     - 1.57 / 1.36
     - 1.06 / 1.23
     - 1.01 / 1.26
     - 1.10 / 1.13
     - at most 2
   * - Model sideband, TX / RX max-gain state, stretch (dBc)
     - -46.2 / -44.5
     - -43.7 / -43.9
     - -44.4 / -44.5
     - -45.1 / -45.0
     - at most -40

Over the 10 mismatch seeds, the worst RMS phase error is 2.73 deg TX and
2.28 deg RX at tt, and 1.58 deg TX and 2.30 deg RX at ss_hot (limit 6 deg).
The worst-state supply current is 12.38 mA at tt (limit 26 mA), from a
transient of each of the 32 table entries. The least mu of the channel
falls at 1 GHz, where the DC-blocked channel is nearly lossless. Above
5 GHz it is at least 1.0104 (ss_cold), and that of the VGA stage alone at
least 1.0040 (ff_cold), from the stability bench's ``mu_min_above_5ghz``
figures.

Both supply-sensitivity rows are read 2 to 5 ns after each edge of the
ripple bench's 30 mVpp, 100 MHz square wave, while the bias filters hold,
and bound only the drain side of the sensitivity. A slower or static supply
change moves gain and phase by more than 5 dB/V and 30 deg/V at the slow
corners in RX, and gain by more than 5 dB/V in TX at ss_cold and tt, and
neither a bench nor a row bounds it.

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
the ``make test`` run on commit fae14fc, where one corner took 2.4 to 2.7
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
     - 1.544 / 1.544
     - 1.422 / 1.424
     - 0.803 / 0.804
     - 2.592 / 2.593
   * - RX RMS phase, model / transistors (deg)
     - 1.333 / 1.333
     - 2.050 / 2.050
     - 2.024 / 2.025
     - 2.858 / 2.858
   * - Agreement (deg)
     - 0.0006
     - 0.0018
     - 0.0014
     - 0.0004
   * - Retrimmed RMS phase, TX / RX (deg)
     - 1.57 / 1.36
     - 1.06 / 1.23
     - 1.01 / 1.26
     - 1.10 / 1.13

The typical tables hold only near 28 GHz. The RMS errors over the band
at tt, from the model, are listed below. The largest is 15.7 deg (RX at 30 GHz,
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
     - 7.03
     - 3.80
     - 1.54
     - 6.18
     - 12.32
   * - TX gain (dB)
     - 0.55
     - 0.29
     - 0.12
     - 0.31
     - 0.64
   * - RX phase (deg)
     - 5.86
     - 3.37
     - 1.33
     - 5.92
     - 13.15
   * - RX gain (dB)
     - 0.55
     - 0.29
     - 0.14
     - 0.32
     - 0.67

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
deck runs a copy of vga_stage whose two drain-feed rails take the supply
from their own pin through their resistors, and a 15 mV step of that pin
alone gives the drain's share,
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
model lies 0.24 to 0.47 dB below the ripple bench where the max-gain state is
state 0, with the I branch alone at full code (TX at tt and ff_cold, RX at
ff_cold), and 0.68 to 0.93 dB below it where the max-gain state drives both
branches with both PIVAs inverting (states 10 and 11, RX at tt and both
directions at the slow corners). The gap was 1.0 to 1.9 dB before the drain
feeds were decoupled, and its cause is not known, so the model ranks the
states but does not replace the ripple bench.

.. list-table:: Sideband of the max-gain state (dBc), model / ripple bench
   :header-rows: 1

   * - Direction
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - TX
     - -46.2 / -45.7 (state 0)
     - -43.7 / -43.0 (state 10)
     - -44.4 / -43.6 (state 10)
     - -45.1 / -44.9 (state 0)
   * - RX
     - -44.5 / -43.7 (state 11)
     - -43.9 / -43.0 (state 11)
     - -44.5 / -43.6 (state 11)
     - -45.0 / -44.7 (state 0)

The model's worst table state lies at -43.6 dBc (TX, state 10) and -43.7 dBc
(RX, state 14) at tt, and at -43.1 dBc (TX, state 11) and -43.2 dBc (RX,
state 15) at ss_cold, the worst corner. ``make ripple-all-states`` runs every
table state on transistors at ss_cold and ff_cold. Its record, on commit
579b160 before the coil law and the decoupling, puts every state below
-41.4 dBc, and it has not been run again.

Blocks
------

The block figures come from the block benches, run on commit 362eaef with
``make block BENCH=benches/blocks/NAME.sp CORNER=CORNER``, in 50 ohm at
28 GHz. The passive blocks and the DACs are schematic figures. The VGA stage
runs on the drawn vga, extracted and with its fingers merged back into the
schematic's devices (``VIEW=extracted``). The second keep-alive stack that
vga_stage gained since then is off while en is high, as the VGA stage bench
holds it, and the block benches were not run again. They also predate the
coil temperature law and the drain-feed rails. The passive blocks on the law
at ss_cold and ss_hot (``make block`` on commit b15ec8c) are listed in the
design notes and stay within every worst-case budget.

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
     - I and Q unit sinks in one common-centroid array with dummies, and a
       substrate tie strip between each pair of unit rows

.. image:: layout_vga.png

.. image:: layout_dacs.png

Open items
----------

No row of the specification stands open in ``signoff/pending``. These
figures and limits of the design are still open, and you should take them
into account:

- The RX noise figure, a stretch row estimated from .noise, is 12.5 dB at
  tt and 15.2 dB at ss_hot against an aim of 12 dB. The Wilkinson split
  and the PIVA and hybrid losses lie ahead of the only gain stage.
- The model's ripple sidebands read 0.24 to 0.47 dB optimistic where the
  max-gain state is state 0 (TX at tt and ff_cold, RX at ff_cold), and
  0.68 to 0.93 dB where it drives both branches with both PIVAs inverting
  (RX at tt, both directions at the slow corners). Use the model to rank
  the states, and the ripple bench for the figure.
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
  which carries no DC current. The drain-feed rails and the vdd decoupling
  (0.041 mm2 of MIM) are schematic devices too, outside the drawn core.
- The routed phase_ctrl has had no DRC or LVS.
- The kick figure reads an exponential tail as exp(-10 ns / tau), so it
  cannot tell a tail from ringing (see Supply), and the RC-only bias nodes
  are not probed.
- The records in ``doc/records`` other than the kick record (P1dB and
  ripple of every state, carrier-on switching, crossings) ran before the
  coil law and the decoupling, on the commits that they name.
- The block tables above load each block with 50 ohm, not with its
  neighbours. The channel benches and the model load every block as in the
  channel.
- ``layout/core.tcl`` is about 1,400 lines. It flattens the cascode devices
  that the kit's generator places and redraws their contacts.
