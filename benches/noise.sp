jerboa-phasor receive noise figure at 28 GHz
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice

Vdd vdd 0 dc {vdd}

* antenna source and common-port load, both noiseless so that only the channel's noise counts
Vsource source_ant 0 dc 0 ac 1
Rsource source_ant ant 50 noisy=0
Rload com 0 50 noisy=0

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs

* every receive state
let input_noise = vector(16) * 0
let state_tx = 0
let state_k = 0
while state_k lt 16
  source $project/benches/lib/table_state.ngs
  source $project/benches/lib/apply_controls.ngs
  noise v(com) vsource lin 1 28e9 28e9
  let input_noise[state_k] = inoise_spectrum
  destroy all
  let state_k = state_k + 1
end

echo input_noise $&input_noise > noise.dat
echo source_ohms 50 >> noise.dat
echo "noise densities written"
.endc
.end
