jerboa-phasor transient kick without RF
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
set project = "$ROOT"
source $project/benches/lib/load_table.ngs

* start in the TX max-gain state
let state_tx = 1
let state_k = tx_max_state
source $project/benches/lib/table_state.ngs
source $project/benches/lib/apply_controls.ngs

* turn to receive at 1 ns, then step the supply by 30 mV at 6 ns, 100 ps edges
let high = vdd_level
alter @vtx[pwl] = [ 0 $&high 1n $&high 1.1n 0 ]
let stepped = vdd_level + 0.03
alter @vdd[pwl] = [ 0 $&high 6n $&high 6.1n $&stepped ]

tran 1p 12n 0 1p
linearize v(ant) v(com) v(xdut.sign_i) v(xdut.sum_i)
let ant = v(ant)
let com = v(com)
let vga_in = v(xdut.sign_i)
let vga_out = v(xdut.sum_i)
set wr_vecnames
set wr_singlescale
wrdata kick.txt ant com vga_in vga_out
echo tx_edge_s 1e-9 > kick.dat
echo supply_step_s 6e-9 >> kick.dat
echo "kick waveforms written"
.endc
.end
