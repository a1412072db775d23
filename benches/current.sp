jerboa-phasor supply current of every table entry
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice

Vdd vdd 0 dc {vdd}
Rcom com 0 50
Rant ant 0 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

* a second dacs on its own supply and reference, at full code, whose I output
* is held at the channel's ibias_i voltage to measure the full-code DAC current
Vdd_probe vdd_probe 0 dc {vdd}
Iref_probe 0 iref_probe dc 20u
Vprobe_bias probe_bias 0 dc 0
xprobe_dacs iref_probe vdd_probe vdd_probe vdd_probe vdd_probe 0 0 0 0
+ probe_bias probe_bias_q probe_en probe_en_q vdd_probe 0 dacs

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs

* operating point, then a carrier-free transient, for each of the 32 entries
let idd = vector(32) * 0
let vga_full_code = vector(1) * 0
let dac_full_code = vector(1) * 0
let state_tx = 1
while state_tx ge 0
  let state_k = 0
  while state_k lt 16
    source $project/benches/lib/table_state.ngs
    source $project/benches/lib/apply_controls.ngs
    op
    destroy
    tran 10p 5n
    meas tran supply avg i(vdd) from=4n to=5n
    let idd[(1 - state_tx) * 16 + state_k] = -supply
    destroy
    let state_k = state_k + 1
  end
  let state_tx = state_tx - 1
end

* full-code VGA current: drain of the TX cascode, I branch alone at code 15
let ctl_tx = 1
let ctl_inv_i = 0
let ctl_inv_q = 0
let ctl_code_i = 15
let ctl_code_q = 0
source $project/benches/lib/apply_controls.ngs
tran 10p 5n
meas tran vga_full avg i(l.xdut.xvga_i.xfeed_b.l1) from=4n to=5n
meas tran bias_level avg v(xdut.ibias_i) from=4n to=5n
let vga_full_code[0] = abs(vga_full)
let dac_full_code[0] = bias_level
destroy

* full-code DAC current at that voltage
let level = dac_full_code
alter vprobe_bias dc = $&level
tran 10p 5n
meas tran dac_full avg i(vprobe_bias) from=4n to=5n
let dac_full_code[0] = abs(dac_full)
destroy

echo idd $&idd > current.dat
echo vga_full_code $&vga_full_code >> current.dat
echo dac_full_code $&dac_full_code >> current.dat
echo "supply currents written"
.endc
.end
