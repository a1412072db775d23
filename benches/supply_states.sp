jerboa-phasor states at 28 GHz on the stated supply network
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
source $project/benches/lib/states_run.ngs
.endc
.end
