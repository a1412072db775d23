* VGA stage

.subckt vga_stage a b ibias tx en vdd vss
X1 a_core b_core ibias tx en vdd vss sgnd bgnd vga

* Drain feeds and port matching
* The core pins sit at vdd, so each port is DC-blocked by a series cap_cmim
* (150 fF) that also completes the high-pass match with the 135 pH feed.
Xfeed_a a_core vdd coil l=135p
Xfeed_b b_core vdd coil l=135p
Xblock_a a a_core cap_cmim w=10e-6 l=10e-6 m=1
Xblock_b b b_core cap_cmim w=10e-6 l=10e-6 m=1

* Estimated wire loads, removed once the core is extracted
Cwire_a a_core vss 10f
Cwire_b b_core vss 10f
Cwire_ibias ibias vss 20f
Cwire_tx tx vss 5f
Cwire_en en vss 5f

* Ground inductance of the source and bypass returns, as lossy coils
Xground_s sgnd vss coil l=40p
Xground_b bgnd vss coil l=40p
.ends vga_stage
