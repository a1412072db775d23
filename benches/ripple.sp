jerboa-phasor supply ripple sidebands at 28 GHz
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice
.options method=gear

* 30 mVpp, 100 MHz square wave with 100 ps edges, starting at the mean so
* that the bias point is the nominal supply
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 50p {vdd+0.015} 4.95n {vdd+0.015} 5.05n {vdd-0.015}
+ 9.95n {vdd-0.015} 10.05n {vdd+0.015} 12n {vdd+0.015})

* -20 dBm carrier at either port, 50 ohm port sources at both, which also
* serve the short .sp that names the max-gain states
Vamplitude_com amplitude_com 0 dc 0
Vamplitude_ant amplitude_ant 0 dc 0
Bcom source_com 0 v = v(amplitude_com) * sin(2 * pi * 28e9 * time)
Bant source_ant 0 v = v(amplitude_ant) * sin(2 * pi * 28e9 * time)
Vport_com source_com com dc 0 ac 1 portnum 1 z0 50
Vport_ant source_ant ant dc 0 ac 0 portnum 2 z0 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

* table state of both directions; -1 takes each direction's max-gain state at this corner
.param ripple_state = -1
.csparam ripple_state = {ripple_state}

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs
set wr_vecnames
set wr_singlescale

* name the max-gain states at this corner
let state_tx = 1
source $project/benches/lib/max_gain_state.ngs
let tx_state = max_gain_state
let state_tx = 0
source $project/benches/lib/max_gain_state.ngs
let rx_state = max_gain_state
echo "tx_max_state = $&tx_state"
echo "rx_max_state = $&rx_state"
if ripple_state ge 0
  let tx_state = ripple_state
  let rx_state = ripple_state
end

* TX state, carrier into the common port
let state_tx = 1
let state_k = tx_state
echo "TX state $&state_k"
source $project/benches/lib/table_state.ngs
source $project/benches/lib/apply_controls.ngs
alter vamplitude_com dc = 0.0632
alter vamplitude_ant dc = 0
tran 1p 12n 0 1p
linearize v(vdd) v(ant)
let supply = v(vdd)
let out = v(ant)
wrdata ripple_tx.txt supply out
destroy all

* RX state, carrier into the antenna port
let state_tx = 0
let state_k = rx_state
echo "RX state $&state_k"
source $project/benches/lib/table_state.ngs
source $project/benches/lib/apply_controls.ngs
alter vamplitude_com dc = 0
alter vamplitude_ant dc = 0.0632
tran 1p 12n 0 1p
linearize v(vdd) v(com)
let supply = v(vdd)
let out = v(com)
wrdata ripple_rx.txt supply out
echo "ripple waveforms written"
.endc
.end
