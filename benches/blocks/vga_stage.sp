VGA stage block bench
.include spice/vga_stage.spice

* Drive the supply and the control inputs
Vdd vdd 0 {vdd}
Vtx tx_source 0 {vdd}
Rtx tx_source tx 1k
Ven en_source 0 {vdd}
Ren en_source en 1k

* Sink code x 20 uA from ibias in place of the DAC
Ibias ibias 0 dc 0

* Place the stage between two 50 ohm ports
X1 a b ibias tx en vdd 0 vga_stage
V1 a 0 dc 0 ac 1 portnum 1 z0 50
V2 b 0 dc 0 ac 1 portnum 2 z0 50

.control
set noaskquit

* Read the corner supply
op
let supply = v(vdd)
setplot const
let vhigh = op1.supply

* Allocate results, 16 codes per direction
let gain = vector(32)
let phase = vector(32)
let s11 = vector(32)
let s22 = vector(32)
let current = vector(32)
let mu = vector(32)
let mu_prime = vector(32)
let mu_band = vector(32)
let where = vector(32)
let offset = 0
let slot = 0
let sink = 0
destroy all

* Sweep direction and code
foreach direction 1 0
  setplot const
  if $direction eq 1
    alter vtx dc = $&vhigh
    set name = tx
    let offset = 0
  else
    alter vtx dc = 0
    set name = rx
    let offset = 16
  end
  echo "direction $name"

  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    setplot const
    let slot = offset + $code
    set at = $&slot

    * Set the code and the enable
    let sink = $code * 20e-6
    alter ibias dc = $&sink
    if $code eq 0
      alter ven dc = 0
    else
      alter ven dc = $&vhigh
    end

    * Take the supply current from the operating point
    op
    let const.current[$at] = -i(vdd) * 1e3

    * Print the saturation margins at full code, VDS less VDSAT
    if $code eq 15
      if $direction eq 1
        set common = n.x1.x1.xm1a.nsg13_lv_nmos
        set cascode = n.x1.x1.xm2a.nsg13_lv_nmos
        set replica = n.x1.x1.xm10.nsg13_lv_nmos
      else
        set common = n.x1.x1.xm3a.nsg13_lv_nmos
        set cascode = n.x1.x1.xm4a.nsg13_lv_nmos
        set replica = n.x1.x1.xm13.nsg13_lv_nmos
      end
      let margin_common = (@{$common}[vds] - @{$common}[vdss]) * 1e3
      let margin_cascode = (@{$cascode}[vds] - @{$cascode}[vdss]) * 1e3
      let margin_replica = (@{$replica}[vds] - @{$replica}[vdss]) * 1e3
      let margin_copy = (@n.x1.x1.xm6.nsg13_lv_pmos[vds] - @n.x1.x1.xm6.nsg13_lv_pmos[vdss]) * 1e3
      echo "vga_margin_common_mv_$name = $&margin_common"
      echo "vga_margin_cascode_mv_$name = $&margin_cascode"
      echo "vga_margin_replica_mv_$name = $&margin_replica"
      echo "vga_margin_copy_mv_$name = $&margin_copy"
    end

    * Measure gain and match at 28 GHz
    sp lin 1 28e9 28e9
    if $direction eq 1
      let through = S_2_1
    else
      let through = S_1_2
    end
    let const.gain[$at] = real(db(through))
    let const.phase[$at] = real(cph(through)) * 180 / pi
    let const.s11[$at] = real(db(S_1_1))
    let const.s22[$at] = real(db(S_2_2))

    * Find the least mu and mu' from 1 to 60 GHz
    sp lin 119 1e9 60e9
    let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
    let conj11 = real(S_1_1) - j(imag(S_1_1))
    let conj22 = real(S_2_2) - j(imag(S_2_2))
    let loop = mag(S_1_2 * S_2_1)
    let mu1 = real((1 - mag(S_1_1)^2) / (mag(S_2_2 - conj11 * delta) + loop))
    let mu2 = real((1 - mag(S_2_2)^2) / (mag(S_1_1 - conj22 * delta) + loop))
    let above = real(frequency) gt 5e9
    let mu_above = mu1 * above + 10 * (1 - above)
    let const.mu_band[$at] = vecmin(mu_above)
    let const.mu[$at] = vecmin(mu1)
    let const.mu_prime[$at] = vecmin(mu2)
    let below = mu2 lt mu1
    let least = mu1 + below * (mu2 - mu1)
    let at_least = least le vecmin(least)
    let const.where[$at] = vecmax(real(frequency) * at_least) / 1e9
    destroy all

    * Report this code
    setplot const
    let row_gain = gain[$at]
    let row_phase = phase[$at]
    let row_s11 = s11[$at]
    let row_s22 = s22[$at]
    let row_current = current[$at]
    let row_mu = mu[$at]
    let row_mu_prime = mu_prime[$at]
    let row_where = where[$at]
    echo "$name code $code: s21 $&row_gain dB $&row_phase deg, s11 $&row_s11 dB, s22 $&row_s22 dB, idd $&row_current mA, mu $&row_mu, mu' $&row_mu_prime (least at $&row_where GHz)"
  end
end

* Summarize both directions
setplot const
foreach first 0 16
  let full = $first + 15
  set full = $&full
  set zero = $first
  if $first eq 0
    set name = tx
  else
    set name = rx
  end

  * Print the gain law relative to full code
  echo "$name gain law (amplitude relative to full code, codes 0 to 15)"
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let at = $first + $code
    set at = $&at
    let relative = 10^((gain[$at] - gain[$full]) / 20)
    echo "  code $code: $&relative"
  end

  * Take the phase spread over codes 1 to 15, wrapped about full code
  let low = 0
  let high = 0
  foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let at = $first + $code
    set at = $&at
    let step = phase[$at] - phase[$full]
    let step = step - 360 * floor((step + 180) / 360)
    if step < low
      let low = step
    end
    if step > high
      let high = step
    end
  end
  let spread = high - low

  * Print the figures of this direction
  let residual = gain[$zero] - gain[$full]
  let full_gain = gain[$full]
  let full_current = current[$full]
  echo "vga_gain_full_db_$name = $&full_gain"
  echo "vga_residual_db_$name = $&residual"
  echo "vga_phase_spread_deg_$name = $&spread"
  echo "vga_current_full_ma_$name = $&full_current"
end

* Find the worst match and the least mu over every code and direction
let worst_match = vecmax(s11)
if vecmax(s22) > worst_match
  let worst_match = vecmax(s22)
end
let least_mu = vecmin(mu)
if vecmin(mu_prime) < least_mu
  let least_mu = vecmin(mu_prime)
end
echo "vga_match_worst_db = $&worst_match"
echo "vga_mu_min = $&least_mu"
let least_band = vecmin(mu_band)
echo "vga_mu_min_above_5ghz = $&least_band"
.endc
.end
