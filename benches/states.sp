jerboa-phasor states at 28 GHz
.include spice/piva.spice
.include spice/vga_stage.spice
.include spice/phasor.spice
.include benches/lib/controls.spice
.include benches/lib/channel_ports.spice

* supply at the vdd pin
Vdd vdd 0 dc {vdd}

.control
setcs project = "$ROOT"
source $project/benches/lib/states_run.ngs
.endc
.end
