jerboa-phasor model block: I and Q VGA stages biased from the dacs
.include @HEADER@
.include @NETLIST@
.include @STAGE@
.include @ROOT@/benches/lib/controls.spice

* Feed the drain coils from their own source, so that a step of the feeds
* alone gives the drain's share of the supply sensitivity
Vdd vdd 0 dc {vdd} ac 0
Vfeed feed 0 dc {vdd} ac 0

* Bias each stage from its own DAC, as in the channel
xdacs iref ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 ibias_i ibias_q en_i en_q vdd 0 dacs
xvga_i a_i b_i ibias_i tx en_i vdd 0 feed vga_stage_feed
xvga_q a_q b_q ibias_q tx en_q vdd 0 feed vga_stage_feed

* Place ports 1-2 on the I stage and 3-4 on the Q stage, a on the PIVA side
V1 a_i 0 dc 0 ac 0 portnum 1 z0 50
V2 b_i 0 dc 0 ac 0 portnum 2 z0 50
V3 a_q 0 dc 0 ac 0 portnum 3 z0 50
V4 b_q 0 dc 0 ac 0 portnum 4 z0 50

.control
setplot const
let supply_nominal = vdd_level
let supply_step = @STEP@
let reference_nominal = 20e-6
let reference_step = @REFERENCE_STEP@
echo "supply_step $&supply_step" > vga.dat
echo "reference_step $&reference_step" >> vga.dat

* Flag the codes whose supply sensitivity is needed
compose tx_ripple_codes values @TX_RIPPLE_CODES@
compose rx_ripple_codes values @RX_RIPPLE_CODES@
* compose reads '1 -1' as one difference, so the steps are set one by one
let supply_levels = vector(5) * 0
let supply_levels[1] = 1
let supply_levels[2] = -1
let reference_levels = vector(5) * 0
let reference_levels[3] = 1
let feed_levels = vector(5) * 0
let feed_levels[1] = 1
let feed_levels[2] = -1
let feed_levels[4] = 1
let ctl_inv_i = 0
let ctl_inv_q = 0

foreach direction 1 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    setplot const
    let ctl_tx = $direction
    let ctl_code_i = $code
    let ctl_code_q = $code
    if $direction gt 0
      set name = tx
      let flagged = tx_ripple_codes[$code]
    else
      set name = rx
      let flagged = rx_ripple_codes[$code]
    end
    source @ROOT@/benches/lib/apply_controls.ngs
    echo "model vga: $name code $code"

    * Run nominal, then supply high, supply low, reference high and drain feeds high where flagged
    let index = 0
    foreach level nominal high low reference feed
      setplot const
      if index eq 0 or flagged gt 0
        let supply = supply_nominal + supply_step * supply_levels[index]
        let feed_supply = supply_nominal + supply_step * feed_levels[index]
        let reference = reference_nominal + reference_step * reference_levels[index]
        alter vdd dc = $&supply
        alter vfeed dc = $&feed_supply
        alter iref dc = $&reference
        sp lin @POINTS@ @START@ @STOP@
        set tag = {$name}{$code}_{$level}
        foreach stage i q
          let bias = @n.xvga_{$stage}.x1.xm1a.nsg13_lv_nmos[vgs]
          echo "{$tag}_{$stage}_vgs_tx $&bias" >> vga.dat
          let bias = @n.xvga_{$stage}.x1.xm3a.nsg13_lv_nmos[vgs]
          echo "{$tag}_{$stage}_vgs_rx $&bias" >> vga.dat
        end
        foreach row 1 2 3 4
          foreach column 1 2 3 4
            let part = real(S_{$row}_{$column})
            echo "{$tag}_s{$row}{$column}_re $&part" >> vga.dat
            let part = imag(S_{$row}_{$column})
            echo "{$tag}_s{$row}{$column}_im $&part" >> vga.dat
          end
        end
        destroy all
      end
      setplot const
      let index = index + 1
    end

    * Take the gate-bias and cascode-gate response to the supply at the ripple harmonics
    setplot const
    alter vdd dc = $&supply_nominal
    alter vfeed dc = $&supply_nominal
    alter iref dc = $&reference_nominal
    if flagged gt 0
      alter vdd acmag = 1
      alter vfeed acmag = 1
      ac lin @RIPPLE_POINTS@ @RIPPLE_START@ @RIPPLE_STOP@
      foreach stage i q
        foreach node gtx grx
          let part = real(v(xvga_{$stage}.{$node}))
          echo "{$name}{$code}_{$stage}_ripple_{$node}_re $&part" >> vga.dat
          let part = imag(v(xvga_{$stage}.{$node}))
          echo "{$name}{$code}_{$stage}_ripple_{$node}_im $&part" >> vga.dat
        end
        foreach node ctx crx
          let part = real(v(xvga_{$stage}.x1.{$node}))
          echo "{$name}{$code}_{$stage}_ripple_{$node}_re $&part" >> vga.dat
          let part = imag(v(xvga_{$stage}.x1.{$node}))
          echo "{$name}{$code}_{$stage}_ripple_{$node}_im $&part" >> vga.dat
        end
      end
      destroy all
      setplot const
      alter vdd acmag = 0
      alter vfeed acmag = 0
    end
  end
end
echo "vga written"
.endc
.end
