jerboa-phasor TX input P1dB at 28 GHz
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice
.options method=gear

* table state to compress; -1 takes the TX max-gain state at this corner
.param p1db_state = -1
.csparam p1db_state = {p1db_state}

Vdd vdd 0 dc {vdd}

* stepped carrier: one small-signal step at -30 dBm, then -12 to 0 dBm in 1 dB steps of 1.5 ns
* (open-circuit peak volts, available power into 50 ohm, 100 ps between steps)
Venvelope envelope 0 pwl(
+ 0 0.02 1.5n 0.02
+ 1.6n 0.1589 3.0n 0.1589
+ 3.1n 0.1783 4.5n 0.1783
+ 4.6n 0.2000 6.0n 0.2000
+ 6.1n 0.2244 7.5n 0.2244
+ 7.6n 0.2518 9.0n 0.2518
+ 9.1n 0.2825 10.5n 0.2825
+ 10.6n 0.3170 12.0n 0.3170
+ 12.1n 0.3557 13.5n 0.3557
+ 13.6n 0.3991 15.0n 0.3991
+ 15.1n 0.4477 16.5n 0.4477
+ 16.6n 0.5024 18.0n 0.5024
+ 18.1n 0.5637 19.5n 0.5637
+ 19.6n 0.6325 21.0n 0.6325)
* 50 ohm port sources, which also serve the short .sp that names the max-gain state
Bcarrier source 0 v = v(envelope) * sin(2 * pi * 28e9 * time)
Vport_com source com dc 0 ac 1 portnum 1 z0 50
Vport_ant ant 0 dc 0 ac 0 portnum 2 z0 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs

* TX max-gain state at this corner, unless a state is given
let state_tx = 1
source $project/benches/lib/max_gain_state.ngs
echo "tx_max_state = $&max_gain_state"
let state_k = max_gain_state
if p1db_state ge 0
  let state_k = p1db_state
end
echo "TX state $&state_k"
source $project/benches/lib/table_state.ngs
source $project/benches/lib/apply_controls.ngs

tran 1p 21n 0 1p
linearize v(source) v(ant)
let source = v(source)
let out = v(ant)
set wr_vecnames
set wr_singlescale
wrdata p1db.txt source out
echo step_s 1.5e-9 > p1db.dat
echo steps 14 >> p1db.dat
echo settle_s 0.5e-9 >> p1db.dat
echo "p1db waveform written"
.endc
.end
