jerboa-phasor drawn VGA stage stability from 1 to 60 GHz
.include spice/vga_stage.spice

Vdd vdd 0 dc {vdd}

* Place the stage between ports 1 (PIVA side) and 2 (Wilkinson side)
Va a 0 dc 0 ac 1 portnum 1 z0 50
Vb b 0 dc 0 ac 0 portnum 2 z0 50
xstage a b ibias_i tx en_i vdd 0 vga_stage

* Bias it from the I half of the DACs, Q held at code 0
Iref 0 iref dc 20u
xdacs iref ci0 ci1 ci2 ci3 0 0 0 0 ibias_i ibias_q en_i en_q vdd 0 dacs

* Drive static CMOS levels through 1 kohm
.csparam vdd_level = {vdd}
Vtx tx_drive 0 dc 0
Rtx tx_drive tx 1k
Vci0 ci0_drive 0 dc 0
Rci0 ci0_drive ci0 1k
Vci1 ci1_drive 0 dc 0
Rci1 ci1_drive ci1 1k
Vci2 ci2_drive 0 dc 0
Rci2 ci2_drive ci2 1k
Vci3 ci3_drive 0 dc 0
Rci3 ci3_drive ci3 1k

.control
echo vga_runs 32 > core_stability.dat

* Run k: TX at code k, then RX at code k - 16
let run = 0
while run lt 32
  let direction_tx = 1 - floor(run / 16)
  let code = run - 16 * floor(run / 16)

  * Set the direction and split the code into its bits
  let level = direction_tx * vdd_level
  alter vtx dc = $&level
  let level = (code - 2 * floor(code / 2)) * vdd_level
  alter vci0 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * vdd_level
  alter vci1 dc = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * vdd_level
  alter vci2 dc = $&level
  let level = floor(code / 8) * vdd_level
  alter vci3 dc = $&level

  sp lin 60 1e9 60e9

  * Write the four S-parameters of this run
  if run lt 10
    set tag = "0$&run"
  else
    set tag = "$&run"
  end
  let part = real(S_1_1)
  echo vga{$tag}_s11_re $&part >> core_stability.dat
  let part = imag(S_1_1)
  echo vga{$tag}_s11_im $&part >> core_stability.dat
  let part = real(S_1_2)
  echo vga{$tag}_s12_re $&part >> core_stability.dat
  let part = imag(S_1_2)
  echo vga{$tag}_s12_im $&part >> core_stability.dat
  let part = real(S_2_1)
  echo vga{$tag}_s21_re $&part >> core_stability.dat
  let part = imag(S_2_1)
  echo vga{$tag}_s21_im $&part >> core_stability.dat
  let part = real(S_2_2)
  echo vga{$tag}_s22_re $&part >> core_stability.dat
  let part = imag(S_2_2)
  echo vga{$tag}_s22_im $&part >> core_stability.dat
  destroy
  let run = run + 1
end
echo "VGA stage S-parameters written"
.endc
.end
