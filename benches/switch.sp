jerboa-phasor direction change without carrier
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

* two entries: the TX max-gain state, and the entry with the smallest code that is not 0
let low_code = 16
let low_tx = 1
let low_k = 0
let state_tx = 1
while state_tx ge 0
  let state_k = 0
  while state_k lt 16
    source $project/benches/lib/table_state.ngs
    if ctl_code_i gt 0 and ctl_code_i lt low_code
      let low_code = ctl_code_i
      let low_tx = state_tx
      let low_k = state_k
    end
    if ctl_code_q gt 0 and ctl_code_q lt low_code
      let low_code = ctl_code_q
      let low_tx = state_tx
      let low_k = state_k
    end
    let state_k = state_k + 1
  end
  let state_tx = state_tx - 1
end
compose entry_tx values 1 0
compose entry_k values 0 0
let entry_k[0] = tx_max_state
let entry_tx[1] = low_tx
let entry_k[1] = low_k

* tx leaves the entry's direction at 5 ns and returns at 305 ns, 100 ps edges
echo "entries 2" > switch.dat
echo "edges_s 5e-9 305e-9 605e-9" >> switch.dat
let entry = 0
while entry lt 2
  let state_tx = entry_tx[entry]
  let state_k = entry_k[entry]
  source $project/benches/lib/table_state.ngs
  source $project/benches/lib/apply_controls.ngs
  let start = ctl_tx * vdd_level
  let other = (1 - ctl_tx) * vdd_level
  alter @vtx[pwl] = [ 0 $&start 5n $&start 5.1n $&other 305n $&other 305.1n $&start ]
  set tag = "$&entry"
  echo "entry $&entry: direction tx=$&ctl_tx, state $&state_k, codes $&ctl_code_i and $&ctl_code_q"
  echo "entry{$tag} $&ctl_tx $&ctl_code_i $&ctl_code_q" >> switch.dat

  save i(l.xdut.xvga_i.xfeed_b.l1) i(l.xdut.xvga_q.xfeed_b.l1) i(l.xdut.xvga_i.xfeed_a.l1) i(l.xdut.xvga_q.xfeed_a.l1)
  save v(xdut.xvga_i.dtx) v(xdut.xvga_q.dtx) v(xdut.xvga_i.drx) v(xdut.xvga_q.drx)
  save v(xdut.xvga_i.x1.ctx) v(xdut.xvga_q.x1.ctx) v(xdut.xvga_i.x1.crx) v(xdut.xvga_q.x1.crx)
  tran 0.1n 605n 0 0.5n
  let tx_current_i = i(l.xdut.xvga_i.xfeed_b.l1)
  let tx_current_q = i(l.xdut.xvga_q.xfeed_b.l1)
  let rx_current_i = i(l.xdut.xvga_i.xfeed_a.l1)
  let rx_current_q = i(l.xdut.xvga_q.xfeed_a.l1)
  let tx_bias_i = v(xdut.xvga_i.dtx)
  let tx_bias_q = v(xdut.xvga_q.dtx)
  let rx_bias_i = v(xdut.xvga_i.drx)
  let rx_bias_q = v(xdut.xvga_q.drx)
  let tx_cascode_i = v(xdut.xvga_i.x1.ctx)
  let tx_cascode_q = v(xdut.xvga_q.x1.ctx)
  let rx_cascode_i = v(xdut.xvga_i.x1.crx)
  let rx_cascode_q = v(xdut.xvga_q.x1.crx)
  wrdata switch{$tag}.txt tx_current_i tx_current_q rx_current_i rx_current_q tx_bias_i tx_bias_q rx_bias_i rx_bias_q tx_cascode_i tx_cascode_q rx_cascode_i rx_cascode_q
  destroy all
  let entry = entry + 1
end
echo "switch waveforms written"
.endc
.end
