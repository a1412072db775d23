* VGA stage

.subckt vga_stage a b ibias tx en vdd vss
X1 a_core b_core ibias tx en vdd vss sgnd_tx sgnd_rx bgnd_tx bgnd_rx gtx dtx grx drx vga

* Drain feeds and port matching
* The core pins sit at vdd, so each port is DC-blocked by a series cap_cmim
* that also completes the high-pass match with its feed coil. Both are centred
* for the extracted core, whose post-layout devices have less gate overlap
* capacitance and more gain than the schematic's.
Xfeed_a a_core rail_a coil l=120p   ; best worst-case port match over tt, ss_hot, ss_cold and ff_cold
Xfeed_b b_core rail_b coil l=120p   ; same as Xfeed_a, the stage is symmetric
Xblock_a a a_core cap_cmim w=8.3e-6 l=8.3e-6 m=1   ; 105 fF, centres the match with the 120 pH feed
Xblock_b b b_core cap_cmim w=8.3e-6 l=8.3e-6 m=1   ; same as Xblock_a

* Local rail of each drain feed
* The feeds return to vdd, which a real supply leaves floating at 28 GHz, so
* each feed has a rail of its own, held at the carrier and fed from vdd
* through a resistor. A rail shared by the a and b feeds couples the two
* ports around the stage, so the rails are never joined. Each rail is held
* by three capacitors, each series-resonant with its own return, because the
* returns' loss sets the rail's resistance at 28 GHz (0.18 ohm for three)
* and that resistance costs gain in both feeds.
Xrail_a vdd rail_a vss rppd w=100e-6 l=0.5e-6 b=0 m=1   ; 2.0 ohm, isolates the rail from vdd and drops 14 mV at the 7.2 mA full code
Xrail_b vdd rail_b vss rppd w=100e-6 l=0.5e-6 b=0 m=1   ; same as Xrail_a
Xhold_a1 rail_a hold_a1 cap_cmim w=23e-6 l=23e-6 m=1    ; 0.80 pF, 529 um2, series-resonant at 28.2 GHz with its 40 pH return
Xhold_a2 rail_a hold_a2 cap_cmim w=23e-6 l=23e-6 m=1    ; same as Xhold_a1
Xhold_a3 rail_a hold_a3 cap_cmim w=23e-6 l=23e-6 m=1    ; same as Xhold_a1
Xhold_b1 rail_b hold_b1 cap_cmim w=23e-6 l=23e-6 m=1    ; same as Xhold_a1
Xhold_b2 rail_b hold_b2 cap_cmim w=23e-6 l=23e-6 m=1    ; same as Xhold_a1
Xhold_b3 rail_b hold_b3 cap_cmim w=23e-6 l=23e-6 m=1    ; same as Xhold_a1

* Gate bias feeds
* A coil in place of a resistor holds each common-source gate to its bias
* node at the ripple frequency, while it stays 350 ohm at 28 GHz.
Xgate_tx gtx dtx coil l=2n
Xgate_rx grx drx coil l=2n

* Keep-alive at code 0
* The core draws about one code step from ibias while en is low, but only
* half of one at ss_hot, where the 19 pF on ibias then settled with a 75 ns
* tail after reset. This stack draws as much again, which gives 1.2 code
* steps at ss_hot, 2.5 at tt and 4.6 at ff_cold.
XMidle_p idle en vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1    ; minimum logic inverter, as in the core
XMidle_n idle en vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1  ; half the PMOS, as in the core
XMkeep_top ibias idle keep_mid vss sg13_lv_nmos w=0.5e-6 l=1.5e-6 ng=1 m=1  ; same stack as the core's M35 and M36, so it tracks their current
XMkeep_bottom keep_mid idle vss vss sg13_lv_nmos w=0.5e-6 l=1.5e-6 ng=1 m=1 ; same as XMkeep_top

* Estimated loads of the wiring around the drawn core
* The wiring inside the core is taken from its extracted layout.
Cwire_a a_core vss 10f   ; wire from the core's a pin to its feed coil and DC block
Cwire_b b_core vss 10f   ; wire from the core's b pin to its feed coil and DC block
Cwire_ibias ibias vss 20f   ; wire from the DAC output in dacs to the vga
Cwire_tx tx vss 5f          ; direction line from the channel's pin to the vga
Cwire_en en vss 5f          ; enable line from dacs to the vga

* Ground inductance of each return, as lossy coils
Xground_stx sgnd_tx vss coil l=40p   ; TX source return from the core's pin to ground
Xground_srx sgnd_rx vss coil l=40p   ; RX source return from the core's pin to ground
Xground_btx bgnd_tx vss coil l=40p   ; TX bypass return from the core's pin to ground
Xground_brx bgnd_rx vss coil l=40p   ; RX bypass return from the core's pin to ground
Xground_a1 hold_a1 vss coil l=40p    ; return of Xhold_a1, beside the a feed
Xground_a2 hold_a2 vss coil l=40p    ; return of Xhold_a2
Xground_a3 hold_a3 vss coil l=40p    ; return of Xhold_a3
Xground_b1 hold_b1 vss coil l=40p    ; return of Xhold_b1, beside the b feed
Xground_b2 hold_b2 vss coil l=40p    ; return of Xhold_b2
Xground_b3 hold_b3 vss coil l=40p    ; return of Xhold_b3
.ends vga_stage
