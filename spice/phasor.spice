* jerboa-phasor channel
.include ref_balance.spice

.subckt phasor rf_com rf_ant vdd vss iref tx inv_i inv_q
+ code_i0 code_i1 code_i2 code_i3 code_q0 code_q1 code_q2 code_q3

* split into I (thru) and Q (coupled)
xhybrid rf_com branch_i branch_q hybrid_iso vss hybrid
* isolated port load, 50 ohm at typical
xiso hybrid_iso vss vss rppd w=4u l=0.5u b=0 m=1

* select each branch's sign
xpiva_i branch_i sign_i inv_i vdd vss piva
xpiva_q branch_q sign_q inv_q vdd vss piva

* set each branch's magnitude
xvga_i sign_i sum_i ibias_i tx en_i vdd vss vga_stage
xvga_q sign_q sum_q ibias_q tx en_q vdd vss vga_stage

* bias both VGAs from the reference
xbalance iref code_i0 code_i1 code_i2 code_i3 code_q0 code_q1 code_q2 code_q3 vdd vss ref_balance
xdacs iref code_i0 code_i1 code_i2 code_i3 code_q0 code_q1 code_q2 code_q3
+ ibias_i ibias_q en_i en_q vdd vss dacs

* sum the two vectors at the antenna
xwilkinson rf_ant sum_i sum_q vss wilkinson

* Supply decoupling
* The bulk capacitor is damped by a series resistor near sqrt(L/C) of a 1 nH
* supply feed, so that it resonates with the feed at about 0.7 GHz with a Q
* near 1 instead of ringing. The small capacitors hold vdd at 28 GHz, which
* keeps the drain-feed rails of the stages apart.
xbulk vdd bulk_mid cap_cmim w=74.5e-6 l=74.5e-6 m=6   ; 50 pF, 33300 um2 in six plates of the largest MIM that the kit's rules allow
xbulk_damp bulk_mid bulk_ground vss rppd w=44e-6 l=0.5e-6 b=0 m=1   ; 4.5 ohm, sqrt(1 nH / 50 pF)
xground_bulk bulk_ground vss coil l=40p   ; return of xbulk, which it would resonate with at 3.6 GHz but for the 4.5 ohm
xhold1 vdd hold1 cap_cmim w=23e-6 l=23e-6 m=1   ; 0.80 pF, 529 um2, series-resonant at 28.2 GHz with its 40 pH return
xhold2 vdd hold2 cap_cmim w=23e-6 l=23e-6 m=1   ; same as xhold1
xhold3 vdd hold3 cap_cmim w=23e-6 l=23e-6 m=1   ; same as xhold1
xground_hold1 hold1 vss coil l=40p   ; return of xhold1
xground_hold2 hold2 vss coil l=40p   ; return of xhold2
xground_hold3 hold3 vss coil l=40p   ; return of xhold3

.ends phasor
