jerboa-phasor stability from 1 to 60 GHz
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice
.include benches/lib/channel_ports.spice

Vdd vdd 0 dc {vdd}

* one VGA stage alone between ports 3 (PIVA side) and 4 (Wilkinson side), biased by its own DAC
Vstage_a stage_a 0 dc 0 ac 0 portnum 3 z0 50
Vstage_b stage_b 0 dc 0 ac 0 portnum 4 z0 50
Iref_stage 0 stage_iref dc 20u
Vstage_tx stage_tx_drive 0 dc 0
Rstage_tx stage_tx_drive stage_tx 1k
Vsc0 sc0_drive 0 dc 0
Rsc0 sc0_drive sc0 1k
Vsc1 sc1_drive 0 dc 0
Rsc1 sc1_drive sc1 1k
Vsc2 sc2_drive 0 dc 0
Rsc2 sc2_drive sc2 1k
Vsc3 sc3_drive 0 dc 0
Rsc3 sc3_drive sc3 1k
xstage_dacs stage_iref sc0 sc1 sc2 sc3 0 0 0 0 stage_ibias stage_ibias_q stage_en stage_en_q vdd 0 dacs
xstage stage_a stage_b stage_ibias stage_tx stage_en vdd 0 vga_stage

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs
set sparam_file = stability.dat
echo runs 32 > $sparam_file
echo vga_runs 32 >> $sparam_file

* run k: channel table entry k (TX then RX) and stage code k mod 16 (TX then RX)
let run = 0
while run lt 32
  source $project/benches/lib/table_entry.ngs
  let level = state_tx * vdd_level
  alter vstage_tx dc = $&level
  let level = (state_k - 2 * floor(state_k / 2)) * vdd_level
  alter vsc0 dc = $&level
  let level = (floor(state_k / 2) - 2 * floor(state_k / 4)) * vdd_level
  alter vsc1 dc = $&level
  let level = (floor(state_k / 4) - 2 * floor(state_k / 8)) * vdd_level
  alter vsc2 dc = $&level
  let level = floor(state_k / 8) * vdd_level
  alter vsc3 dc = $&level

  sp lin 60 1e9 60e9
  source $project/benches/lib/channel_sparams.ngs
  let part = real(S_3_3)
  echo vga{$tag}_s11_re $&part >> $sparam_file
  let part = imag(S_3_3)
  echo vga{$tag}_s11_im $&part >> $sparam_file
  let part = real(S_3_4)
  echo vga{$tag}_s12_re $&part >> $sparam_file
  let part = imag(S_3_4)
  echo vga{$tag}_s12_im $&part >> $sparam_file
  let part = real(S_4_3)
  echo vga{$tag}_s21_re $&part >> $sparam_file
  let part = imag(S_4_3)
  echo vga{$tag}_s21_im $&part >> $sparam_file
  let part = real(S_4_4)
  echo vga{$tag}_s22_re $&part >> $sparam_file
  let part = imag(S_4_4)
  echo vga{$tag}_s22_im $&part >> $sparam_file
  destroy
  let run = run + 1
end
echo "stability S-parameters written"
.endc
.end
