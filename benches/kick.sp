jerboa-phasor transient kick of the biased channel without RF
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice
.options method=gear

Vdd vdd 0 dc {vdd}
Rcom com 0 50
Rant ant 0 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs

set wr_vecnames
set wr_singlescale
echo supply_step_s 1e-9 > kick.dat
echo sign_edge_s 6e-9 >> kick.dat

* kick each direction's max-gain state from its bias point: a 30 mV supply
* step at 1 ns, then the I branch's PIVA sign at 6 ns, 100 ps edges
let state_tx = 1
while state_tx ge 0
  if state_tx gt 0
    let state_k = tx_max_state
    set direction = tx
  else
    let state_k = rx_max_state
    set direction = rx
  end
  source $project/benches/lib/table_state.ngs
  source $project/benches/lib/apply_controls.ngs
  let high = vdd_level
  let stepped = vdd_level + 0.03
  alter @vdd[pwl] = [ 0 $&high 1n $&high 1.1n $&stepped ]
  let sign_before = ctl_inv_i * vdd_level
  let sign_after = (1 - ctl_inv_i) * vdd_level
  alter @vinv_i[pwl] = [ 0 $&sign_before 6n $&sign_before 6.1n $&sign_after ]
  echo "$direction state $&state_k: supply step at 1 ns, I sign edge at 6 ns"

  tran 1p 11n 0 1p
  linearize v(ant) v(com) v(xdut.sign_i) v(xdut.sum_i)
  let ant = v(ant)
  let com = v(com)
  let vga_in = v(xdut.sign_i)
  let vga_out = v(xdut.sum_i)
  wrdata kick_{$direction}.txt ant com vga_in vga_out
  destroy all
  let state_tx = state_tx - 1
end
echo "kick waveforms written"
.endc
.end
