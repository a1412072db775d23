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

.ends phasor
