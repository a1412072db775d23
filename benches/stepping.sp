jerboa-phasor phase_ctrl stepping the channel without carrier
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.options method=gear

Vdd vdd 0 dc {vdd}
Iref 0 iref dc 20u
Rcom com 0 50
Rant ant 0 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

* stimulus and control logic
.model stimulus d_source input_file="stepping_stimulus.txt"
* ngspice lowercases a .model line, quoted path and all, so the model names a link
* in the run folder, which the control section points at the compiled logic
.model control d_cosim simulation="ivlng" sim_args=["phase_ctrl_cosim.vvp"] delay=100p
.model bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

astimulus [clk rst_n phase3 phase2 phase1 phase0 tx_mode update] stimulus
acontrol [clk rst_n phase3 phase2 phase1 phase0 tx_mode update]
+ [q_tx q_inv_i q_inv_q q_ci3 q_ci2 q_ci1 q_ci0 q_cq3 q_cq2 q_cq1 q_cq0] control
abridge [q_tx q_inv_i q_inv_q q_ci3 q_ci2 q_ci1 q_ci0 q_cq3 q_cq2 q_cq1 q_cq0]
+ [tx_logic inv_i_logic inv_q_logic ci3_logic ci2_logic ci1_logic ci0_logic
+ cq3_logic cq2_logic cq1_logic cq0_logic] bridge

* each pin: the logic's level plus a held level, through 1 kohm
Vheld_tx tx_drive tx_logic dc 0
Rtx tx_drive tx 1k
Vheld_inv_i inv_i_drive inv_i_logic dc 0
Rinv_i inv_i_drive inv_i 1k
Vheld_inv_q inv_q_drive inv_q_logic dc 0
Rinv_q inv_q_drive inv_q 1k
Vheld_ci3 ci3_drive ci3_logic dc 0
Rci3 ci3_drive ci3 1k
Vheld_ci2 ci2_drive ci2_logic dc 0
Rci2 ci2_drive ci2 1k
Vheld_ci1 ci1_drive ci1_logic dc 0
Rci1 ci1_drive ci1 1k
Vheld_ci0 ci0_drive ci0_logic dc 0
Rci0 ci0_drive ci0 1k
Vheld_cq3 cq3_drive cq3_logic dc 0
Rcq3 cq3_drive cq3 1k
Vheld_cq2 cq2_drive cq2_logic dc 0
Rcq2 cq2_drive cq2 1k
Vheld_cq1 cq1_drive cq1_logic dc 0
Rcq1 cq1_drive cq1 1k
Vheld_cq0 cq0_drive cq0_logic dc 0
Rcq0 cq0_drive cq0 1k

.csparam vdd_level = {vdd}

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs
shell ln -sf "$project/build/stepping/phase_ctrl_cosim.vvp" phase_ctrl_cosim.vvp
set wr_vecnames
set wr_singlescale

* The Icarus model runs once a process, so the one transient holds every step and,
* after them, the static references: the logic stays in reset at 0 V while the held
* sources set the RX entry and then the TX entry.
* Steps: reset until 20 ns, RX strobe at 105 ns, TX strobe at 305 ns, phase and
* direction changed without strobe at 500 ns, reset from 600 to 620 ns, RX entry
* held from 800 ns, TX entry held from 1000 to 1200 ns.
* TX state 4 has the I branch off, so its supply current lies well apart from the
* RX max-gain state's; RX state 12 is requested without strobe
let rx_state = rx_max_state
let tx_state = 4
let hold_state = 12
let stop_ns = 1200

* write the stimulus, one line every 5 ns with the clock rising at 5 ns
set words = ( "0s" "1s" )
echo "* clk rst_n phase[3:0] tx_mode update" > stepping_stimulus.txt
let tick = 0
while tick le stop_ns / 5
  let clock = tick - 2 * floor(tick / 2)
  let reset_n = (tick ge 4 and tick lt 120) or tick ge 124
  let strobe = (tick ge 20 and tick lt 22) or (tick ge 60 and tick lt 62)
  let transmit = tick ge 60 and tick lt 100
  let phase = 0
  if tick ge 20
    let phase = rx_state
  end
  if tick ge 60
    let phase = tx_state
  end
  if tick ge 100
    let phase = hold_state
  end
  let time_s = tick * 5e-9
  let index = clock + 1
  set clock_word = "$words[$&index]"
  let index = reset_n + 1
  set reset_word = "$words[$&index]"
  let index = floor(phase / 8) + 1
  set phase3_word = "$words[$&index]"
  let index = floor(phase / 4) - 2 * floor(phase / 8) + 1
  set phase2_word = "$words[$&index]"
  let index = floor(phase / 2) - 2 * floor(phase / 4) + 1
  set phase1_word = "$words[$&index]"
  let index = phase - 2 * floor(phase / 2) + 1
  set phase0_word = "$words[$&index]"
  let index = transmit + 1
  set transmit_word = "$words[$&index]"
  let index = strobe + 1
  set strobe_word = "$words[$&index]"
  echo "$&time_s $clock_word $reset_word $phase3_word $phase2_word $phase1_word $phase0_word $transmit_word $strobe_word" >> stepping_stimulus.txt
  let tick = tick + 1
end

* pin levels of an entry, in the order tx inv_i inv_q ci3 ci2 ci1 ci0 cq3 cq2 cq1 cq0
let rx_levels = vector(11) * 0
let tx_levels = vector(11) * 0
let state_tx = 0
while state_tx le 1
  if state_tx gt 0
    let state_k = tx_state
  else
    let state_k = rx_state
  end
  source $project/benches/lib/table_state.ngs
  let bits = vector(11) * 0
  let bits[0] = ctl_tx
  let bits[1] = ctl_inv_i
  let bits[2] = ctl_inv_q
  let bit = 0
  while bit lt 4
    let bits[6 - bit] = floor(ctl_code_i / 2^bit) - 2 * floor(ctl_code_i / 2^(bit + 1))
    let bits[10 - bit] = floor(ctl_code_q / 2^bit) - 2 * floor(ctl_code_q / 2^(bit + 1))
    let bit = bit + 1
  end
  if state_tx gt 0
    let tx_levels = bits * vdd_level
    let tx_entry = vector(5)
    let tx_entry[0] = ctl_tx
    let tx_entry[1] = ctl_inv_i
    let tx_entry[2] = ctl_inv_q
    let tx_entry[3] = ctl_code_i
    let tx_entry[4] = ctl_code_q
  else
    let rx_levels = bits * vdd_level
    let rx_entry = vector(5)
    let rx_entry[0] = ctl_tx
    let rx_entry[1] = ctl_inv_i
    let rx_entry[2] = ctl_inv_q
    let rx_entry[3] = ctl_code_i
    let rx_entry[4] = ctl_code_q
  end
  let state_tx = state_tx + 1
end
echo "RX state $&rx_state entry $&rx_entry, TX state $&tx_state entry $&tx_entry, no-strobe state $&hold_state"

* hold each entry after the logic's steps
let rx_level = rx_levels[0]
let tx_level = tx_levels[0]
alter @vheld_tx[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[1]
let tx_level = tx_levels[1]
alter @vheld_inv_i[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[2]
let tx_level = tx_levels[2]
alter @vheld_inv_q[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[3]
let tx_level = tx_levels[3]
alter @vheld_ci3[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[4]
let tx_level = tx_levels[4]
alter @vheld_ci2[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[5]
let tx_level = tx_levels[5]
alter @vheld_ci1[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[6]
let tx_level = tx_levels[6]
alter @vheld_ci0[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[7]
let tx_level = tx_levels[7]
alter @vheld_cq3[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[8]
let tx_level = tx_levels[8]
alter @vheld_cq2[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[9]
let tx_level = tx_levels[9]
alter @vheld_cq1[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]
let rx_level = rx_levels[10]
let tx_level = tx_levels[10]
alter @vheld_cq0[pwl] = [ 0 0 800n 0 800.1n $&rx_level 1000n $&rx_level 1000.1n $&tx_level 1200n $&tx_level ]

* each step: its window, the entry it must give and the window of its static
* reference, which ends as long after the held step as the window after the strobe;
* the held entries' pins are checked too, since the logic must stay at 0 V under them
echo "supply_v $&vdd_level" > stepping.dat
echo "start_window_s 20e-9 100e-9" >> stepping.dat
echo "start_entry 0 0 0 0 0" >> stepping.dat
echo "start_reference_s 10e-9 20e-9" >> stepping.dat
echo "rx_step_window_s 105e-9 305e-9" >> stepping.dat
echo "rx_step_entry $&rx_entry" >> stepping.dat
echo "rx_step_reference_s 980e-9 1000e-9" >> stepping.dat
echo "tx_step_window_s 305e-9 505e-9" >> stepping.dat
echo "tx_step_entry $&tx_entry" >> stepping.dat
echo "tx_step_reference_s 1180e-9 1200e-9" >> stepping.dat
echo "hold_window_s 500e-9 600e-9" >> stepping.dat
echo "hold_entry $&tx_entry" >> stepping.dat
echo "hold_reference_s 1180e-9 1200e-9" >> stepping.dat
echo "reset_window_s 600e-9 800e-9" >> stepping.dat
echo "reset_entry 0 0 0 0 0" >> stepping.dat
echo "reset_reference_s 10e-9 20e-9" >> stepping.dat
echo "rx_held_window_s 800e-9 1000e-9" >> stepping.dat
echo "rx_held_entry $&rx_entry" >> stepping.dat
echo "tx_held_window_s 1000e-9 1200e-9" >> stepping.dat
echo "tx_held_entry $&tx_entry" >> stepping.dat

save i(vdd) tx inv_i inv_q ci3 ci2 ci1 ci0 cq3 cq2 cq1 cq0
save v(xdut.xvga_i.dtx) v(xdut.xvga_q.dtx) v(xdut.xvga_i.drx) v(xdut.xvga_q.drx)
save v(xdut.xvga_i.x1.ctx) v(xdut.xvga_q.x1.ctx) v(xdut.xvga_i.x1.crx) v(xdut.xvga_q.x1.crx)
tran 0.1n 1200n 0 0.5n
let supply = -i(vdd)
let tx_bias_i = v(xdut.xvga_i.dtx)
let tx_bias_q = v(xdut.xvga_q.dtx)
let rx_bias_i = v(xdut.xvga_i.drx)
let rx_bias_q = v(xdut.xvga_q.drx)
let tx_cascode_i = v(xdut.xvga_i.x1.ctx)
let tx_cascode_q = v(xdut.xvga_q.x1.ctx)
let rx_cascode_i = v(xdut.xvga_i.x1.crx)
let rx_cascode_q = v(xdut.xvga_q.x1.crx)
let pin_tx = v(tx)
let pin_inv_i = v(inv_i)
let pin_inv_q = v(inv_q)
let pin_ci3 = v(ci3)
let pin_ci2 = v(ci2)
let pin_ci1 = v(ci1)
let pin_ci0 = v(ci0)
let pin_cq3 = v(cq3)
let pin_cq2 = v(cq2)
let pin_cq1 = v(cq1)
let pin_cq0 = v(cq0)
wrdata stepping.txt supply pin_tx pin_inv_i pin_inv_q pin_ci3 pin_ci2 pin_ci1 pin_ci0 pin_cq3 pin_cq2 pin_cq1 pin_cq0 tx_bias_i tx_bias_q rx_bias_i rx_bias_q tx_cascode_i tx_cascode_q rx_cascode_i rx_cascode_q
echo "stepping waveforms written"
.endc
.end
