jerboa-phasor impedance into the vdd pin of every table state
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice

* The pin is driven straight from an ideal source, without the supply network,
* whose 0.5 ohm would hide a negative real part of the IP's own impedance.
Vpin vdd 0 dc {vdd} ac 1
Rcom com 0 50
Rant ant 0 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs
set wr_vecnames
set wr_singlescale

* sweep the 32 entries, TX states first; 200 points a decade resolve a
* resonance of Q up to 40 with two points inside its half-power band
let run = 0
while run lt 32
  source $project/benches/lib/table_entry.ngs
  ac dec 200 10e6 60e9

  let pin_re = real(v(vdd))
  let pin_im = imag(v(vdd))
  let source_re = real(i(vpin))
  let source_im = imag(i(vpin))
  set entry_name = "$&run"
  wrdata supply_impedance_{$entry_name}.txt pin_re pin_im source_re source_im
  destroy
  let run = run + 1
end
echo entries 32 > supply_impedance.dat
echo "supply impedance of 32 entries written"
.endc
.end
