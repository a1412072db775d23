PIVA sign change without RF
.include spice/piva.spice
.options method=gear reltol=1e-4

* Supply and 50 ohm at both ports
Vdd vdd 0 {vdd}
Rin in 0 50
Rout out 0 50

* Sign input through 1 kohm
Vinv inv_drive 0 dc 0
Rinv inv_drive inv 1k
X1 in out inv vdd 0 piva

.control
set noaskquit
op
let high = v(vdd)
setplot const
let vhigh = op1.high
let edge = 20e-9
let limit = 0.02
destroy all

* Switch the sign each way with a 100 ps edge
foreach start 0 1
  setplot const
  let from = $start * vhigh
  let to = (1 - $start) * vhigh
  let edge_end = edge + 100e-12
  alter @vinv[pwl] = [ 0 $&from $&edge $&from $&edge_end $&to ]
  tran 0.05n 220n 0 0.2n

  * Time after the edge at which each switch gate and driver supply last leave 2% of the final swing
  let swing = vhigh
  foreach name x1.xload_thru.gate x1.xload_thru.vfilt
    let trace = v($name)
    let final = trace[length(trace) - 1]
    let outside = abs(trace - final) gt limit * swing
    let late = time * outside
    let settle = (vecmax(late) - edge) * 1e9
    if settle lt 0
      let settle = 0
    end
    echo "inv from $start: $name final $&final settles in $&settle ns"
  end
  destroy all
end
.endc
.end
