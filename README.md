# jerboa-phasor

jerboa-phasor is a 28 GHz, 4-bit bidirectional active vector-sum phase shifter
for one element channel of a 5G phased array, built from IHP SG13G2 sg13_lv
MOS at 1.2 V. It steers 360 degrees in 16 steps of 22.5 degrees over one RF
path that transmit and receive share. Each branch has a bidirectional cascode
VGA, two cascodes back to back, and the direction bit biases one of them, so
the vector sum needs no T/R switch.

```
            +--------+ thru  +--------+      +-------+
 rf_com ----| hybrid |------>| PIVA I |----->| VGA I |-----+
            |  90 deg| cpl   +--------+      +-------+     |   +-----------+
            |        |------>| PIVA Q |----->| VGA Q |-----+---| Wilkinson |---- rf_ant
            +--------+       +--------+      +-------+         +-----------+
             iso: 50 ohm       inv_i, inv_q     ^ ibias_i, ibias_q, en_i, en_q, tx
                                                |
                              iref ----> dual 4-bit DAC <---- code_i[3:0], code_q[3:0]
```

Transmit runs from `rf_com` to `rf_ant`, and receive the reverse. The
quadrature hybrid splits the signal into I and Q, each reflective phase
inverter (PIVA) selects its branch's sign, each VGA sets its branch's
magnitude from its current DAC, and the Wilkinson sums the two vectors. A
16-entry table for each direction, searched on the whole channel at the
typical corner, maps the phase state to the two signs and the two codes.

## Results

Figures from `make test` (`signoff run` on `signoff/core.toml` and
`signoff/phasor.toml`) on a clean clone of commit fae14fc, at 28 GHz with the
typical tables and no trim. Both configurations ended `SIGNOFF PASS`, and
`signoff/pending` holds no row. The VGAs and the DACs are drawn, and every
channel row runs with them extracted (vga with its fingers merged back into
the schematic's devices). The hybrid, the PIVAs, the Wilkinson and the
supply decoupling are schematics with estimated wire loads. Corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold
(1.32 V, -40 C). The mismatch runs are 10 fixed seeds at tt and at ss_hot.
signoff prints the channel rows as met "on the schematic", since the
channel's top level and its passive blocks are schematics, while the netlist
it simulates holds the extracted vga and dacs. `doc/datasheet.rst` gives
every figure at every corner.

The coils are the project's lumped model, with a Q of 15 at 27 C and
28 GHz. Their resistance takes half of TopMetal2's temperature coefficient,
since the current at 28 GHz flows in a skin thinner than the metal, so Q is
about 17.2 at -40 C and 13.1 at 105 C. This law is an estimate, and every
figure below was simulated on it.

The rows of the specification hold the vdd pin at the corner's supply from
an ideal source:

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| States steered, TX / RX | 16 | 16 / 16 | 16 / 16 at every corner | met |
| RMS phase error, TX / RX | at most 6 deg | 1.54 / 1.33 deg | 2.59 / 2.86 deg (ff_cold) | met |
| RMS phase error over mismatch, TX / RX (worst seed) | at most 6 deg | 2.73 / 2.28 deg | 1.58 / 2.30 deg (ss_hot) | met |
| RMS gain error, TX / RX | at most 1.0 dB | 0.12 / 0.14 dB | 0.28 / 0.31 dB (ss_cold) | met |
| Average gain, TX / RX | at least -12 dB | -5.7 / -5.6 dB | -8.8 / -8.7 dB (ss_hot) | met |
| Common port reflection, every state | at most -10 dB | -16.2 dB | -14.9 dB (ff_cold) | met |
| Antenna port reflection, every state | at most -8 dB | -15.3 dB | -10.6 dB (ss_cold) | met |
| TX input P1dB, max-gain state | at least -6 dBm | above -0.01 dBm | above -0.01 dBm | met (no 1 dB compression up to the top step of the sweep) |
| Ripple sideband, TX max-gain state | at most -40 dBc | -45.7 dBc | -43.0 dBc (ss_cold) | met |
| Ripple sideband, RX max-gain state | at most -40 dBc | -43.7 dBc | -43.0 dBc (ss_cold) | met |
| Gain supply sensitivity, 100 MHz ripple half periods, TX / RX | at most 5 dB/V | 2.6 / 2.7 dB/V | 3.7 / 3.3 dB/V (ss_cold) | met |
| Phase supply sensitivity, 100 MHz ripple half periods, TX / RX | at most 30 deg/V | 18.2 / 16.4 deg/V | 20.9 / 20.0 deg/V (ff_cold) | met |
| Code-0 residual, TX / RX | at most -35 dB | -40.2 / -40.2 dB | -38.0 / -38.0 dB (ss_hot) | met |
| Supply current, worst state | at most 26 mA | 12.4 mA | (typical only) | met |
| mu, channel, 1 to 60 GHz | above 1 | 1.0015 | 1.0011 (ff_cold) | met |
| mu, each VGA stage alone | above 1 | 1.00015 | 1.00011 (ff_cold) | met |
| Full-code VDS less VDSAT, M1 / replica / PMOS copy | at least 0 V | 169 / 176 / 259 mV | 25 / 43 mV (ss_cold), 68 mV (ss_hot) | met |
| Direction change settling, TX / RX, no carrier | at most 100 ns | 45 / 45 ns | 56 / 56 ns (ss_hot) | met |
| Step settling from reset to RX / RX to TX / reset, phase_ctrl driving | at most 100 ns | 44 / 45 / 23 ns | 64 / 56 / 36 ns (ss_hot) | met |
| Stepping failures (pin levels and supply currents) | 0 | 0 | 0 at every corner | met |
| Model agreement, RMS phase error, model against transistors | at most 1 deg | 0.0006 deg | (typical only) | met |
| Search prediction, phase TX / RX | at most 0.5 deg | 0.0027 / 0.0021 deg | (typical only) | met |
| Search prediction, gain TX / RX | at most 0.1 dB | 0.0007 / 0.0006 dB | (typical only) | met |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | (no corner) | met |
| phase_ctrl setup / hold slack, slow and fast with 5% derate | at least 0 ns | 6.96 ns (slow) / 0.18 ns (fast) | (flow corners) | met |
| phase_ctrl routing violations | 0 | 0 | (no corner) | met |
| RMS phase error retrimmed on the model, TX / RX (stretch) | at most 2 deg | 1.57 / 1.36 deg | 1.57 / 1.36 deg (tt) | met |
| RX noise figure (stretch, estimate from .noise) | at most 12 dB | 12.5 dB | 15.2 dB (ss_hot) | not met |

Both supply-sensitivity rows are read 2 to 5 ns after each edge of the
ripple bench's square wave, while the bias filters hold. A slower or static
supply change moves gain and phase by more than 5 dB/V and 30 deg/V at the
slow corners in RX, and gain by more than 5 dB/V in TX at ss_cold and tt,
and neither a bench nor a row bounds it.

The IP is also specified on one bond wire, 1 nH in series with 0.5 ohm from
the vdd pin to a source at the corner's supply. Each VGA drain feed returns
to a rail of its own, fed from vdd through 2 ohm and held by three 0.8 pF
capacitors that resonate near 28 GHz with their own returns, and vdd has
50 pF damped by 4.5 ohm, so that the bond wire and the IP resonate near
0.7 GHz with a Q of 0.73 to 0.99 (an AC run of the network and the IP
outside sign-off on commit e3f5b28, extracted core). The decoupling takes 0.041 mm2 of MIM. The
project's own rows on that network, from the same run:

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| States steered, TX / RX | 16 | 16 / 16 | 16 / 16 at every corner | met |
| RMS phase error, TX / RX | at most 6 deg | 1.53 / 1.34 deg | 2.62 / 2.81 deg (ff_cold) | met |
| RMS gain error, TX / RX | at most 1.0 dB | 0.12 / 0.14 dB | 0.29 / 0.32 dB (ss_cold) | met |
| Average gain, TX / RX | at least -12 dB | -5.8 / -5.7 dB | -8.9 / -8.8 dB (ss_hot) | met |
| Common port reflection, every state | at most -10 dB | -16.2 dB | -14.9 dB (ff_cold) | met |
| Antenna port reflection, every state | at most -8 dB | -15.3 dB | -10.5 dB (ss_cold) | met |
| Code-0 residual, TX / RX | at most -35 dB | -40.2 / -40.2 dB | -37.8 / -37.8 dB (ss_hot) | met |
| mu, channel, 1 to 60 GHz | above 1 | 1.0022 | 1.0017 (ff_cold) | met |
| Kick ringing, late over early RMS, supply step and PIVA sign | at most 0.1 | 0.048 | 0.064 (ss_hot) | met |
| Least real part into the vdd pin, no network, every state, 10 MHz to 60 GHz | at least 0 ohm | 0.130 ohm | 0.118 ohm (ff_cold) | met |

The kick figure reads an exponential tail as ringing. At ss_hot its worst
node, the I VGA's input, holds a 5 ns tail that alone would read about
0.13, and the bench does not probe the two bias nodes that are RC-filtered
from vdd (see the datasheet's Supply section).

The drawn core passes `signoff run signoff/core.toml` in the same run: DRC
and LVS on vga and dacs, least mu of the drawn stage 1.00011 (ff_cold),
supply current 12.38 mA at tt, and every one of the 320 RF fingers simulated
with rfmode=1. The planted faults (swapped PIVA controls, a DAC drain via
left off, the hybrid's isolated-port load drawn 5 um long, and codes that
load without the strobe) were each caught. The whole run took 21.3 minutes
on 8 cores, and 122 minutes of CPU. Of the benches on the supply network,
one run takes 40 to 50 s of one core for `supply_states`, 34 to 47 s for
`supply_stability`, 66 to 80 s for `kick` and 75 to 87 s for
`supply_impedance` (`tools/bench_times.py` in that run), about 16 CPU
minutes at the four corners.

The channel model connects the blocks' S-parameters, simulated at each
corner with the extracted core, into every table state. In the model bench
of the same run, its RMS phase error at 28 GHz lies within 0.002 deg of the
channel's own transistor runs at all four corners. The model also gives the
error from 26 to 30 GHz (the tables hold only near 28 GHz: 12.3 and 13.2 deg
RMS at 30 GHz at tt), the error budget by block, and the ripple sidebands of
every state, which read 0.24 to 0.47 dB optimistic against the ripple bench
at state 0 and 0.68 to 0.93 dB where both branches are on.

The records in `doc/records` other than the kick record were made on
commit 579b160, before the 30 fF of estimated load on the undrawn ibias, tx
and en wires that 362eaef restored, the DAC reference charge balance, the
second keep-alive stack, the coil law and the decoupling. They have not been
run again. Every TX state stays below 1 dB of compression up to the 0 dBm
top step at ss_cold and ss_hot (`doc/records/p1db_all_states.txt`), and
every table state of both directions stays below -41.4 dBc of ripple
sideband at ss_cold and ff_cold (`doc/records/ripple_all_states.txt`). With
the carrier on, gain and phase settle within 0.2 dB and 2 degrees 54 to
72 ns after a direction change at tt and ss_hot
(`doc/records/switch_carrier.txt`). `make kick` records the kick bench at
all four corners on the current circuit (`doc/records/kick.txt`). The least
mu falls at 1 GHz, where the DC-blocked stage is nearly lossless and
reflective, and above 5 GHz it is at least 1.0104 for the channel and
1.0040 for the VGA stage alone. The open items of the design are listed at
the end of the datasheet, and `doc/design_review.rst` lists how each review
case is covered.

## Getting started

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with its Icarus
Verilog plug-in (ivlng), Icarus Verilog 13, xschem, Magic, KLayout's Python
module in `$PYTHON_EXE`, Yosys with read_slang, OpenROAD-flow-scripts in
`$FLOW_HOME`, and `signoff`, the project's sign-off command. Only a run whose
last line is `SIGNOFF PASS` is signed off. Both commands below install the
Python packages they need (numpy, scipy, scikit-rf, matplotlib and pytest).

Run the 16 states of each direction at typical and print the phase tables,
the rows of the states bench and a table of every state of both directions
at 28 GHz:

```
make states
```

Each line of the table gives a state's target and relative phase, its phase
error, its gain and gain error (from the mean of the 16 states), and the
reflection at the common port (S11) and at the antenna port (S22) in that
state, with the RMS errors, average gain and worst reflections of the
direction below. The table is computed by `python3 -m phasor.states_table`
from the `states.dat` that the bench leaves in
`build/signoff/phasor.sim.states/spec/states/tt`, with the same measurements
as the bench's rows. The command exits non-zero if a row of the states bench
is unmet, after printing every figure and the table.

Run the unit tests, draw and extract the core, run the whole sign-off of the
drawn core (`signoff/core.toml`) and of the channel (`signoff/phasor.toml`)
at every corner, print the model's ripple sidebands against the ripple
bench's and print the open items (this is what CI runs):

```
make test
```

## Ports

| Port | Kind | Description |
|---|---|---|
| rf_com | RF, 50 ohm | Common port, transceiver side. TX input, RX output. |
| rf_ant | RF, 50 ohm | Antenna port. TX output, RX input. |
| vdd, vss | supply | 1.2 V nominal, 1.08 V to 1.32 V, through one bond wire of at most 1 nH and 0.5 ohm (decoupling inside the IP). |
| iref | current in | 20 uA reference from the system, into an on-chip NMOS diode. |
| tx | CMOS in | 1 biases the TX cascodes, 0 the RX cascodes. |
| inv_i, inv_q | CMOS in | PIVA sign of each branch. |
| code_i[3:0], code_q[3:0] | CMOS in | DAC codes. Code 0 turns its VGA off. |

All control inputs are static CMOS levels. The benches drive them through
1 kohm and hold them from the bias point. The switch bench switches tx with a
100 ps edge, and the kick bench steps the supply and a PIVA sign.

## Control logic

`rtl/phase_ctrl.sv` drives the control pins from the system's 100 MHz
interface. On a rising clk edge with update high, it registers tx_mode as tx
and the table entry of phase in that direction as inv_i, inv_q, code_i and
code_q, so the outputs change only on the strobe. Reset sets every output to
0, which is receive with both VGAs off. The entries are in
`rtl/phase_table.svh`, which `make tables` generates from
`tables/phase_table.ngs`.

| Port | Direction | Description |
|---|---|---|
| clk | in | 100 MHz clock |
| rst_n | in | Asynchronous reset, active low |
| phase[3:0] | in | Phase state, in steps of 22.5 degrees |
| tx_mode | in | Direction of the state, 1 for TX |
| update | in | Strobe, sampled on the rising clk edge |
| tx, inv_i, inv_q, code_i[3:0], code_q[3:0] | out | Channel controls, from registers |

The logic bench (`make logic`) runs `benches/logic/phase_ctrl_tb.sv` in
Icarus against the entries that it reads from `tables/phase_table.ngs` at run
time. It covers every state of both directions, strobes alone and back to
back, inputs that change without a strobe, and updates during reset and just
after its release, then 4000 cycles of random inputs and rare resets from a
fixed seed. It counts every output that is unknown after the first reset.
The flow bench
(`make flow`) takes phase_ctrl through the stock OpenROAD flow on ihp-sg13g2
with repair at the slow and fast corners, then times the routed design at
each corner alone with a 5% derate and the parasitics that the flow extracts.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Logic bench failures | 0 | 0 | met |
| Unknown outputs after reset | 0 | 0 | met |
| Setup slack, worst of slow and fast | at least 0 ns | 6.96 ns (slow) | met |
| Hold slack, worst of slow and fast | at least 0 ns | 0.18 ns (fast) | met |
| Detailed routing violations | 0 | 0 | met |

These figures come from the logic and flow benches of the `make test` run on
commit aadf87c, in which the flow bench took 92 s on two cores. The slacks
are from the routed layout with its extracted parasitics. No DRC or LVS of
the routed phase_ctrl has been run.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | Leaf schematics in xschem: hybrid, refl_load, vga, dacs, wilkinson, and the coil symbols |
| `spice/` | Upper levels in SPICE: the coil models (Q of 15 at 27 C and 28 GHz, half of TopMetal2's temperature coefficient, an estimate), piva, vga_stage with its drain-feed rails, the DAC reference charge balance ref_balance and the channel phasor with its vdd decoupling |
| `layout/` | The Magic script that draws vga and dacs, the GDS fix-up, the finger merge and the picture script |
| `benches/` | Sign-off benches (those named `supply_` and the kick bench feed vdd through the stated supply network of `benches/lib/supply_network.spice`), block benches, the model's block decks, the logic bench and the stepping bench's wrapper of phase_ctrl |
| `tables/phase_table.ngs` | The typical phase tables, generated by `make tables` |
| `phasor/` | Measurements, post scripts, the per-state table of `make states`, the table search, the channel model, its comparison with the ripple bench and the table reader in Python |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | Datasheet, design review, design notes, layout pictures and recorded long runs |
| `tools/` | Block bench runner, bench times and the datasheet plots |
| `rtl/` | The control logic phase_ctrl in SystemVerilog, with its generated tables |
| `flow/` | The OpenROAD flow's configuration, constraints and run script for phase_ctrl |
| `tests/` | Unit tests, test inputs and planted faults |

## Other targets

| Target | What it does |
|---|---|
| `make tables` | Searches the phase tables on the whole channel at tt and rewrites `tables/phase_table.ngs` |
| `make layout` | Draws vga and dacs in Magic into `build/layout` |
| `make build/merged/vga.spice` | Extracts vga and merges its fingers back into the schematic's devices |
| `make layout-png` | Redraws `doc/layout_vga.png` and `doc/layout_dacs.png` |
| `make block BENCH=benches/blocks/piva.sp CORNER=ss_hot` | Runs one block bench outside sign-off (`VIEW=extracted` takes vga from its extraction) |
| `make crossings` | Runs each block bench at the crossings of process, supply, temperature and passives, recorded in `doc/records/crossings.txt` |
| `make p1db-all-states` | P1dB of all 16 TX states at ss_cold and ss_hot, recorded in `doc/records/p1db_all_states.txt` |
| `make ripple-all-states` | Ripple sidebands of every table state of both directions at ss_cold and ff_cold, recorded in `doc/records/ripple_all_states.txt` |
| `make kick` | Supply step and PIVA sign edge on the biased channel behind the stated supply network at all four corners, recorded whole in `doc/records/kick.txt` |
| `make switch-carrier` | Gain and phase settling after a direction change with the carrier on, at tt and ss_hot, recorded in `doc/records/switch_carrier.txt` |
| `make datasheet-plots` | Redraws `doc/states.png`, `doc/model_band.png` and `doc/model_sidebands.png` from the last `make test` |
| `make logic` | Runs the logic bench of phase_ctrl into `build/logic` |
| `make flow` | Takes phase_ctrl through the OpenROAD flow into `build/flow` and prints its slacks and routing violations |
