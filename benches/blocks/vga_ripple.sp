VGA stage supply ripple with a 28 GHz carrier
.include spice/vga_stage.spice
.options method=gear

* 30 mVpp, 100 MHz square wave with 100 ps edges, starting at the mean
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 50p {vdd+0.015} 4.95n {vdd+0.015} 5.05n {vdd-0.015}
+ 9.95n {vdd-0.015} 10.05n {vdd+0.015} 12n {vdd+0.015})

* -20 dBm carrier into port a, 50 ohm at both ports
Vamplitude amplitude 0 dc 0.0632
Bsource source 0 v = v(amplitude) * sin(2 * pi * 28e9 * time)
Rsource source a 50
Rload b 0 50

* DAC at a fixed code, its bits following the supply as logic on vdd drives them
Iref 0 iref dc 20u
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
Bc0 c0 0 v = v(vdd) * v(b0)
Bc1 c1 0 v = v(vdd) * v(b1)
Bc2 c2 0 v = v(vdd) * v(b2)
Bc3 c3 0 v = v(vdd) * v(b3)
xdacs iref c0 c1 c2 c3 0 0 0 0 ibias ibias_q en en_q vdd 0 dacs

* Stage in TX
X1 a b ibias vdd en vdd 0 vga_stage

.control
set noaskquit
set wr_vecnames
set wr_singlescale

* Run the full code and the codes of a two-branch max-gain state
foreach code 15 10 5
  let bits = $code
  let level = (bits - 2 * floor(bits / 2))
  alter vb0 dc = $&level
  let level = (floor(bits / 2) - 2 * floor(bits / 4))
  alter vb1 dc = $&level
  let level = (floor(bits / 4) - 2 * floor(bits / 8))
  alter vb2 dc = $&level
  let level = floor(bits / 8)
  alter vb3 dc = $&level
  tran 1p 12n 0 1p
  linearize v(vdd) v(b)
  let supply = v(vdd)
  let out = v(b)
  wrdata ripple_code{$code}.txt supply out

  * Take the carrier and the worst sideband up to the fifth order from the 10 ns after 2 ns
  let window = (time ge 2e-9) * (time lt 11.9995e-9)
  let scale = 2 * length(window) / (mean(window) * length(window))
  let turn = 2 * pi * 28e9 * time
  let carrier = scale * sqrt(mean(out * cos(turn) * window)^2 + mean(out * sin(turn) * window)^2)
  let worst = 0
  foreach order -5 -4 -3 -2 -1 1 2 3 4 5
    let turn = 2 * pi * (28e9 + $order * 100e6) * time
    let side = scale * sqrt(mean(out * cos(turn) * window)^2 + mean(out * sin(turn) * window)^2)
    if side gt worst
      let worst = side
    end
  end
  let sideband = 20 * log10(worst / carrier)
  echo "sideband_dbc_code{$code} = $&sideband"
  destroy all
end
echo "ripple waveforms written"
.endc
.end
