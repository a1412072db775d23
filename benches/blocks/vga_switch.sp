VGA stage direction change without RF
.include spice/vga_stage.spice
.options method=gear reltol=1e-4

* Supply, reference and 50 ohm at both ports
Vdd vdd 0 {vdd}
Iref 0 iref dc 20u
Ra a 0 50
Rb b 0 50

* Direction and code bits through 1 kohm
Vtx tx_drive 0 dc 0
Rtx tx_drive tx 1k
Vc0 c0_drive 0 dc 0
Rc0 c0_drive c0 1k
Vc1 c1_drive 0 dc 0
Rc1 c1_drive c1 1k
Vc2 c2_drive 0 dc 0
Rc2 c2_drive c2 1k
Vc3 c3_drive 0 dc 0
Rc3 c3_drive c3 1k

* One DAC branch biases the stage, the other stays at code 0
xdacs iref c0 c1 c2 c3 0 0 0 0 ibias ibias_q en en_q vdd 0 dacs
X1 a b ibias tx en vdd 0 vga_stage

.control
set noaskquit
op
let high = v(vdd)
setplot const
let vhigh = op1.high
let edge = 20e-9
let limit = 0.02
destroy all

* Change the direction each way at full code and at code 1
foreach code 15 1
  foreach start 1 0
    setplot const

    * Set the code bits
    let bits = $code
    let level = (bits - 2 * floor(bits / 2)) * vhigh
    alter vc0 dc = $&level
    let level = (floor(bits / 2) - 2 * floor(bits / 4)) * vhigh
    alter vc1 dc = $&level
    let level = (floor(bits / 4) - 2 * floor(bits / 8)) * vhigh
    alter vc2 dc = $&level
    let level = floor(bits / 8) * vhigh
    alter vc3 dc = $&level

    * Switch tx with a 100 ps edge
    let from = $start * vhigh
    let to = (1 - $start) * vhigh
    let edge_end = edge + 100e-12
    alter @vtx[pwl] = [ 0 $&from $&edge $&from $&edge_end $&to ]
    if $start eq 1
      set new = rx
      set old = tx
    else
      set new = tx
      set old = rx
    end

    * Follow the new direction's branch and bias nodes
    tran 0.1n 420n 0 0.5n
    if $start eq 1
      let branch = abs(l.x1.xfeed_a.l1#branch)
      let gate = v(x1.drx)
      let cascode = v(x1.x1.crx)
      let replica = v(x1.x1.rrx)
    else
      let branch = abs(l.x1.xfeed_b.l1#branch)
      let gate = v(x1.dtx)
      let cascode = v(x1.x1.ctx)
      let replica = v(x1.x1.rtx)
    end
    let hold = v(x1.x1.mirror)
    let bias = v(ibias)

    * Time after the edge at which each quantity last leaves 2% of its final value
    foreach name branch gate cascode replica hold bias
      let trace = $name
      let final = trace[length(trace) - 1]
      let outside = abs(trace - final) gt limit * abs(final)
      let late = time * outside
      let settle = (vecmax(late) - edge) * 1e9
      if settle lt 0
        let settle = 0
      end
      echo "code $code $old to $new: $name final $&final settles in $&settle ns"
    end
    * Report the overshoot and keep the waveforms
    let peak = vecmax(branch) / branch[length(branch) - 1]
    echo "code $code $old to $new: branch peak over final $&peak"
    set wr_singlescale
    set wr_vecnames
    wrdata switch_{$code}_{$old}.txt branch gate cascode replica hold bias
    destroy all
  end
end

* Step the code in TX, each code bit with a 100 ps edge
compose step_from values 0 0 15 1
compose step_to values 15 1 1 15
let step = 0
while step lt 4
  setplot const
  alter @vtx[pwl] = [ 0 $&vhigh 1 $&vhigh ]
  let edge_end = edge + 100e-12
  let first = step_from[step]
  let last = step_to[step]
  let level_from = (first - 2 * floor(first / 2)) * vhigh
  let level_to = (last - 2 * floor(last / 2)) * vhigh
  alter @vc0[pwl] = [ 0 $&level_from $&edge $&level_from $&edge_end $&level_to ]
  let level_from = (floor(first / 2) - 2 * floor(first / 4)) * vhigh
  let level_to = (floor(last / 2) - 2 * floor(last / 4)) * vhigh
  alter @vc1[pwl] = [ 0 $&level_from $&edge $&level_from $&edge_end $&level_to ]
  let level_from = (floor(first / 4) - 2 * floor(first / 8)) * vhigh
  let level_to = (floor(last / 4) - 2 * floor(last / 8)) * vhigh
  alter @vc2[pwl] = [ 0 $&level_from $&edge $&level_from $&edge_end $&level_to ]
  let level_from = floor(first / 8) * vhigh
  let level_to = floor(last / 8) * vhigh
  alter @vc3[pwl] = [ 0 $&level_from $&edge $&level_from $&edge_end $&level_to ]

  * Follow the TX branch and its bias nodes
  tran 0.1n 420n 0 0.5n
  let branch = abs(l.x1.xfeed_b.l1#branch)
  let gate = v(x1.dtx)
  let hold = v(x1.x1.mirror)
  let bias = v(ibias)
  set first = "$&const.first"
  set last = "$&const.last"
  foreach name branch gate hold bias
    let trace = $name
    let final = trace[length(trace) - 1]
    let outside = abs(trace - final) gt limit * abs(final)
    let late = time * outside
    let settle = (vecmax(late) - edge) * 1e9
    if settle lt 0
      let settle = 0
    end
    echo "code $first to $last in tx: $name final $&final settles in $&settle ns"
  end
  destroy all
  setplot const
  let step = step + 1
end
.endc
.end
