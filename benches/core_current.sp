jerboa-phasor drawn core supply current at the worst table entry
.include spice/vga_stage.spice
.include benches/lib/controls.spice

Vdd vdd 0 dc {vdd}

* Place both VGA stages and the DACs as in the channel, 50 ohm at each RF port
xvga_i in_i out_i ibias_i tx en_i vdd 0 vga_stage
xvga_q in_q out_q ibias_q tx en_q vdd 0 vga_stage
xdacs iref ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 ibias_i ibias_q en_i en_q vdd 0 dacs
Rin_i in_i 0 50
Rout_i out_i 0 50
Rin_q in_q 0 50
Rout_q out_q 0 50

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs

* Average the supply current of a carrier-free transient for each of the 32 entries
let idd = vector(32) * 0
let entry = 0
while entry lt 32
  let state_tx = 1 - floor(entry / 16)
  let state_k = entry - 16 * floor(entry / 16)
  source $project/benches/lib/table_state.ngs
  source $project/benches/lib/apply_controls.ngs
  tran 10p 5n
  meas tran supply avg i(vdd) from=4n to=5n
  let idd[entry] = -supply
  let value = -supply * 1e3
  echo "entry $&entry: tx $&state_tx state $&state_k, $&value mA"
  destroy
  let entry = entry + 1
end

* Report the worst entry, TX states 0 to 15 then RX states 0 to 15
let worst = 0
let entry = 1
while entry lt 32
  if idd[entry] gt idd[worst]
    let worst = entry
  end
  let entry = entry + 1
end
let idd_ma = idd[worst] * 1e3
let worst_tx = 1 - floor(worst / 16)
let worst_state = worst - 16 * floor(worst / 16)
echo "idd_ma = $&idd_ma"
echo "idd_worst_entry = $&worst"
echo "idd_worst_tx = $&worst_tx"
echo "idd_worst_state = $&worst_state"
.endc
.end
