jerboa-phasor stability from 1 to 60 GHz on the stated supply network
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice
.include benches/lib/channel_ports.spice
.include benches/lib/supply_network.spice

* supply source behind the bond wire to the vdd pin
Vsupply supply 0 dc {vdd}
xsupply supply vdd supply_network

.control
setcs project = "$ROOT"
source $project/benches/lib/load_table.ngs
set sparam_file = supply_stability.dat
echo runs 32 > $sparam_file

* run k: table entry k, TX then RX
let run = 0
while run lt 32
  source $project/benches/lib/table_entry.ngs
  sp lin 60 1e9 60e9
  source $project/benches/lib/channel_sparams.ngs
  destroy
  let run = run + 1
end
echo "stability S-parameters written"
.endc
.end
