PIVA supply ripple with a 28 GHz carrier
.include spice/piva.spice
.options method=gear

* 30 mVpp, 100 MHz square wave with 100 ps edges, starting at the mean
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 50p {vdd+0.015} 4.95n {vdd+0.015} 5.05n {vdd-0.015}
+ 9.95n {vdd-0.015} 10.05n {vdd+0.015} 12n {vdd+0.015})

* -20 dBm carrier into the input, 50 ohm at the output
Vamplitude amplitude 0 dc 0.0632
Bsource source 0 v = v(amplitude) * sin(2 * pi * 28e9 * time)
Rsource source in 50
Rload out 0 50

* Sign input through 1 kohm, as the channel benches drive it
Vinv inv_drive 0 dc 0
Rinv inv_drive inv 1k
X1 in out inv vdd 0 piva

.control
set noaskquit
set wr_vecnames
set wr_singlescale
op
let high = v(vdd)
setplot const
let vhigh = op1.high
destroy all

* Run each sign, the switches on with inv low
foreach sign 0 1
  let level = $sign * vhigh
  alter vinv dc = $&level
  tran 1p 12n 0 1p
  linearize v(vdd) v(out)
  let supply = v(vdd)
  let out = v(out)
  wrdata ripple_inv{$sign}.txt supply out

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
  echo "sideband_dbc_inv{$sign} = $&sideband"
  destroy all
end
echo "ripple waveforms written"
.endc
.end
