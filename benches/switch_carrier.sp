jerboa-phasor direction change with the carrier on
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice
.options method=gear

* New direction: 1 turns to TX, 0 to RX, -1 runs both in turn
.param switch_transmit = -1
.csparam switch_transmit = {switch_transmit}

Vdd vdd 0 dc {vdd}

* -20 dBm carrier at either port through 50 ohm
Vamplitude_com amplitude_com 0 dc 0
Vamplitude_ant amplitude_ant 0 dc 0
Bcom source_com 0 v = v(amplitude_com) * sin(2 * pi * 28e9 * time)
Bant source_ant 0 v = v(amplitude_ant) * sin(2 * pi * 28e9 * time)
Rcom source_com com 50
Rant source_ant ant 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs
set wr_vecnames
set wr_singlescale
echo "edge_s 5e-9" > switch_carrier.dat
echo "stop_s 200e-9" >> switch_carrier.dat
if switch_transmit lt 0
  set turns = ( 0 1 )
  echo "turn_rx 1" >> switch_carrier.dat
  echo "turn_tx 1" >> switch_carrier.dat
else
  if switch_transmit gt 0
    set turns = ( 1 )
    echo "turn_rx 0" >> switch_carrier.dat
    echo "turn_tx 1" >> switch_carrier.dat
  else
    set turns = ( 0 )
    echo "turn_rx 1" >> switch_carrier.dat
    echo "turn_tx 0" >> switch_carrier.dat
  end
end

* every control pin steps at 5 ns from the old direction's max-gain entry to
* the new one's, 100 ps edges, with the carrier at the new direction's input
foreach transmit $turns
  let state_tx = 1 - $transmit
  if state_tx gt 0
    let state_k = tx_max_state
  else
    let state_k = rx_max_state
  end
  source $project/benches/lib/table_state.ngs
  let old_levels = vector(11)
  let old_levels[0] = ctl_tx
  let old_levels[1] = ctl_inv_i
  let old_levels[2] = ctl_inv_q
  let old_levels[3] = ctl_code_i
  let old_levels[4] = ctl_code_q
  let state_tx = $transmit
  if state_tx gt 0
    let state_k = tx_max_state
    set direction = tx
    alter vamplitude_com dc = 0.0632
    alter vamplitude_ant dc = 0
  else
    let state_k = rx_max_state
    set direction = rx
    alter vamplitude_com dc = 0
    alter vamplitude_ant dc = 0.0632
  end
  source $project/benches/lib/table_state.ngs
  echo "turning to $direction state $&state_k with the carrier on"

  * pin levels before and after the step, code bits split as apply_controls does
  let before = vector(11) * 0
  let after = vector(11) * 0
  let before[0] = old_levels[0]
  let after[0] = ctl_tx
  let before[1] = old_levels[1]
  let after[1] = ctl_inv_i
  let before[2] = old_levels[2]
  let after[2] = ctl_inv_q
  let bit = 0
  while bit lt 4
    let before[3 + bit] = floor(old_levels[3] / 2^bit) - 2 * floor(old_levels[3] / 2^(bit + 1))
    let after[3 + bit] = floor(ctl_code_i / 2^bit) - 2 * floor(ctl_code_i / 2^(bit + 1))
    let before[7 + bit] = floor(old_levels[4] / 2^bit) - 2 * floor(old_levels[4] / 2^(bit + 1))
    let after[7 + bit] = floor(ctl_code_q / 2^bit) - 2 * floor(ctl_code_q / 2^(bit + 1))
    let bit = bit + 1
  end
  let before = before * vdd_level
  let after = after * vdd_level
  let pin = 0
  foreach source vtx vinv_i vinv_q vci0 vci1 vci2 vci3 vcq0 vcq1 vcq2 vcq3
    let low = before[pin]
    let high = after[pin]
    alter @{$source}[pwl] = [ 0 $&low 5n $&low 5.1n $&high ]
    let pin = pin + 1
  end

  tran 1p 200n 0 1p
  if state_tx gt 0
    linearize v(ant)
    let out = v(ant)
  else
    linearize v(com)
    let out = v(com)
  end
  wrdata switch_carrier_{$direction}.txt out
  destroy all
end
echo "carrier-on switching waveforms written"
.endc
.end
