jerboa-phasor states at 28 GHz
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice

* supply and RF ports (port 1 common, port 2 antenna)
Vdd vdd 0 dc {vdd}
Vcom com 0 dc 0 ac 1 portnum 1 z0 50
Vant ant 0 dc 0 ac 0 portnum 2 z0 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs

let gain_re = vector(32) * 0
let gain_im = vector(32) * 0
let com_re = vector(32) * 0
let com_im = vector(32) * 0
let ant_re = vector(32) * 0
let ant_im = vector(32) * 0

* run every table state, TX then RX
let state_tx = 1
while state_tx ge 0
  let state_k = 0
  while state_k lt 16
    source $project/benches/lib/table_state.ngs
    source $project/benches/lib/apply_controls.ngs
    sp lin 1 28e9 28e9
    let slot = (1 - state_tx) * 16 + state_k
    if state_tx gt 0
      let gain = S_2_1
    else
      let gain = S_1_2
    end
    let gain_re[slot] = real(gain)
    let gain_im[slot] = imag(gain)
    let com_re[slot] = real(S_1_1)
    let com_im[slot] = imag(S_1_1)
    let ant_re[slot] = real(S_2_2)
    let ant_im[slot] = imag(S_2_2)
    destroy
    let state_k = state_k + 1
  end
  let state_tx = state_tx - 1
end

* residual: each branch alone at full code, and both at code 0
compose residual_code_i values 15 0 0
compose residual_code_q values 0 15 0
let residual_re = vector(6) * 0
let residual_im = vector(6) * 0
let state_tx = 1
while state_tx ge 0
  let step = 0
  while step lt 3
    let ctl_tx = state_tx
    let ctl_inv_i = 0
    let ctl_inv_q = 0
    let ctl_code_i = residual_code_i[step]
    let ctl_code_q = residual_code_q[step]
    source $project/benches/lib/apply_controls.ngs
    sp lin 1 28e9 28e9
    let slot = (1 - state_tx) * 3 + step
    if state_tx gt 0
      let gain = S_2_1
    else
      let gain = S_1_2
    end
    let residual_re[slot] = real(gain)
    let residual_im[slot] = imag(gain)
    destroy
    let step = step + 1
  end
  let state_tx = state_tx - 1
end

* hand the vectors to the post script
echo gain_re $&gain_re > states.dat
echo gain_im $&gain_im >> states.dat
echo com_re $&com_re >> states.dat
echo com_im $&com_im >> states.dat
echo ant_re $&ant_re >> states.dat
echo ant_im $&ant_im >> states.dat
echo residual_re $&residual_re >> states.dat
echo residual_im $&residual_im >> states.dat
echo "states written"
.endc
.end
