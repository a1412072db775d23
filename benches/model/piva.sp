jerboa-phasor model block: PIVA in each sign, with its supply steps and gate ripple
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/piva.spice

* Drive the sign inputs at static CMOS levels through 1 kohm, as in the channel
Vdd vdd 0 dc {vdd} ac 0
Vlow inv_low_drive 0 dc 0
Vhigh inv_high_drive 0 dc {vdd}
Rlow inv_low_drive inv_low 1k
Rhigh inv_high_drive inv_high 1k

* Place ports 1-2 on the pass copy (inv low) and 3-4 on the invert copy (inv high), input on the hybrid side
Xpass in_pass out_pass inv_low vdd 0 piva
Xinvert in_invert out_invert inv_high vdd 0 piva
V1 in_pass 0 dc 0 ac 0 portnum 1 z0 50
V2 out_pass 0 dc 0 ac 0 portnum 2 z0 50
V3 in_invert 0 dc 0 ac 0 portnum 3 z0 50
V4 out_invert 0 dc 0 ac 0 portnum 4 z0 50

.control
op
let nominal = v(vdd)
setplot const
let supply_nominal = op1.nominal
let supply_step = @STEP@
echo "supply_step $&supply_step" > piva.dat

* Take S-parameters and switch gates at the supply and a step either side
* compose reads '1 -1' as one difference, so the steps are set one by one
let levels = vector(3) * 0
let levels[1] = 1
let levels[2] = -1
let index = 0
foreach level nominal high low
  setplot const
  let supply = supply_nominal + supply_step * levels[index]
  let index = index + 1
  alter vdd dc = $&supply
  op
  let gate = v(xpass.xload_thru.gate)
  echo "pass_{$level}_gate $&gate" >> piva.dat
  let gate = v(xinvert.xload_thru.gate)
  echo "invert_{$level}_gate $&gate" >> piva.dat
  destroy all
  sp lin @POINTS@ @START@ @STOP@
  echo "frequency $&frequency" >> piva.dat
  foreach row 1 2 3 4
    foreach column 1 2 3 4
      let part = real(S_{$row}_{$column})
      echo "{$level}_s{$row}{$column}_re $&part" >> piva.dat
      let part = imag(S_{$row}_{$column})
      echo "{$level}_s{$row}{$column}_im $&part" >> piva.dat
    end
  end
  destroy all
end

* Take the switch gates' response to the supply at the ripple harmonics
setplot const
alter vdd dc = $&supply_nominal
alter vdd acmag = 1
ac lin @RIPPLE_POINTS@ @RIPPLE_START@ @RIPPLE_STOP@
echo "ripple_frequency $&frequency" >> piva.dat
foreach sign pass invert
  let part = real(v(x{$sign}.xload_thru.gate))
  echo "{$sign}_ripple_gate_re $&part" >> piva.dat
  let part = imag(v(x{$sign}.xload_thru.gate))
  echo "{$sign}_ripple_gate_im $&part" >> piva.dat
end
echo "piva written"
.endc
.end
