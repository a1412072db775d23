jerboa-phasor supply and sign kicks of the biased channel behind the stated supply network
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice
.include benches/lib/supply_network.spice
.options method=gear

* supply source at the corner's level, behind the stated network
Vsupply supply 0 dc {vdd}
xnetwork supply vdd supply_network
Rcom com 0 50
Rant ant 0 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

* transient step: 10 ps keeps ringing_ratio within 1% of a run at 1 ps
.param kick_step = 10p
.csparam kick_step = {kick_step}

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs

set wr_vecnames
set wr_singlescale
let kick_at = 1e-9
let edge = 100e-12
let stop = 18.5e-9
echo kick_s $&kick_at > kick.dat
echo stop_s $&stop >> kick.dat
echo step_s $&kick_step >> kick.dat

* kick each direction's max-gain state from its bias point, once by a 30 mV step
* of the source and once by the I branch's PIVA sign, each in a run of its own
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

  let kick_k = 0
  while kick_k lt 2
    let rail = vdd_level
    let rail_after = vdd_level
    let sign_before = ctl_inv_i * vdd_level
    let sign_after = sign_before
    if kick_k eq 0
      set kick = supply_step
      let rail_after = vdd_level + 0.03
    else
      set kick = sign_edge
      let sign_after = (1 - ctl_inv_i) * vdd_level
    end
    let edge_end = kick_at + edge
    alter @vsupply[pwl] = [ 0 $&rail $&kick_at $&rail $&edge_end $&rail_after ]
    alter @vinv_i[pwl] = [ 0 $&sign_before $&kick_at $&sign_before $&edge_end $&sign_after ]
    echo "$direction state $&state_k: $kick at $&kick_at s"

    tran $&kick_step $&stop 0 $&kick_step
    linearize v(vdd) v(ant) v(com) v(xdut.sign_i) v(xdut.sum_i) v(xdut.ibias_i) v(xdut.xvga_i.dtx) v(xdut.xvga_i.gtx) v(xdut.xvga_i.drx) v(xdut.xvga_i.grx) v(xdut.xvga_i.rail_a) v(xdut.xvga_i.rail_b)
    let pin = v(vdd)
    let ant = v(ant)
    let com = v(com)
    let vga_in = v(xdut.sign_i)
    let vga_out = v(xdut.sum_i)
    let ibias = v(xdut.ibias_i)
    let bias_tx = v(xdut.xvga_i.dtx)
    let gate_tx = v(xdut.xvga_i.gtx)
    let bias_rx = v(xdut.xvga_i.drx)
    let gate_rx = v(xdut.xvga_i.grx)
    let rail_a = v(xdut.xvga_i.rail_a)
    let rail_b = v(xdut.xvga_i.rail_b)
    wrdata kick_{$direction}_{$kick}.txt pin ant com vga_in vga_out ibias bias_tx gate_tx bias_rx gate_rx rail_a rail_b
    destroy all
    let kick_k = kick_k + 1
  end
  let state_tx = state_tx - 1
end
echo "kick waveforms written"
.endc
.end
