* DAC reference charge balance

* A unit sink of the DACs gives up channel charge onto iref when its bit turns
* it on and its drain leaves 0 V, and takes it back when the bit turns it off.
* Each bit drives NMOS capacitors on iref in antiphase, which take up the same
* charge at the same edge. Their source and drain are tied, so they carry no
* DC current and leave the DAC current as it was.
.subckt ref_balance iref code_i0 code_i1 code_i2 code_i3 code_q0 code_q1 code_q2 code_q3 vdd vss
xbit_i0 iref code_i0 vdd vss ref_balance_bit weight=1
xbit_i1 iref code_i1 vdd vss ref_balance_bit weight=2
xbit_i2 iref code_i2 vdd vss ref_balance_bit weight=4
xbit_i3 iref code_i3 vdd vss ref_balance_bit weight=8
xbit_q0 iref code_q0 vdd vss ref_balance_bit weight=1
xbit_q1 iref code_q1 vdd vss ref_balance_bit weight=2
xbit_q2 iref code_q2 vdd vss ref_balance_bit weight=4
xbit_q3 iref code_q3 vdd vss ref_balance_bit weight=8

* Estimated load of the wiring to the dacs
Cwire_iref iref vss 10f   ; iref from the capacitors to the dacs' reference pin
.ends ref_balance

* One bit: an inverter and one capacitor for each unit sink of the bit
.subckt ref_balance_bit iref code vdd vss weight=1
XMpull_up code_inverse code vdd vdd sg13_lv_pmos w={1e-6*weight} l=0.13u ng=1 m=1   ; scaled with the bit's weight, so every bit moves its capacitors equally fast
XMpull_down code_inverse code vss vss sg13_lv_nmos w={0.5e-6*weight} l=0.13u ng=1 m=1  ; half the PMOS width, as in the core's logic
XMcharge code_inverse iref code_inverse vss sg13_lv_nmos w=2.15u l=4u ng=1 m={weight}   ; unit length, a third of unit width: the full channel holds three times what a unit gives up; 2.15 um centres it at tt and ss_hot

* Estimated load of the wiring from the code line and to the capacitors
Cwire_code code vss 2f                ; tap from the code line beside the dacs
Cwire_inverse code_inverse vss 2f     ; inverter output to its capacitors
.ends ref_balance_bit
