v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -1000 0 1 {name=p0 lab=iref}
C {devices/ipin.sym} -700 -960 0 0 {name=p1 lab=code_i0}
C {devices/ipin.sym} -700 -920 0 0 {name=p2 lab=code_i1}
C {devices/ipin.sym} -700 -880 0 0 {name=p3 lab=code_i2}
C {devices/ipin.sym} -700 -840 0 0 {name=p4 lab=code_i3}
C {devices/ipin.sym} -700 -800 0 0 {name=p5 lab=code_q0}
C {devices/ipin.sym} -700 -760 0 0 {name=p6 lab=code_q1}
C {devices/ipin.sym} -700 -720 0 0 {name=p7 lab=code_q2}
C {devices/ipin.sym} -700 -680 0 0 {name=p8 lab=code_q3}
C {devices/iopin.sym} -700 -640 0 1 {name=p9 lab=ibias_i}
C {devices/iopin.sym} -700 -600 0 1 {name=p10 lab=ibias_q}
C {devices/opin.sym} -700 -560 0 0 {name=p11 lab=en_i}
C {devices/opin.sym} -700 -520 0 0 {name=p12 lab=en_q}
C {devices/iopin.sym} -700 -480 0 1 {name=p13 lab=vdd}
C {devices/iopin.sym} -700 -440 0 1 {name=p14 lab=vss}
T {Dual 4-bit current DAC} -700 -1260 0 0 0.6 0.6 {}
T {Reference} -420 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -960 0 0 {name=MSWREF
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 -990 -280 -1010 {lab=iref}
C {devices/lab_pin.sym} -280 -1010 2 0 {name=l20 sig_type=std_logic lab=iref}
N -280 -930 -280 -910 {lab=ref_drain}
C {devices/lab_pin.sym} -280 -910 2 0 {name=l22 sig_type=std_logic lab=ref_drain}
N -320 -960 -350 -960 {lab=vdd}
C {devices/lab_pin.sym} -350 -960 0 0 {name=l24 sig_type=std_logic lab=vdd}
N -280 -960 -240 -960 {lab=vss}
C {devices/lab_pin.sym} -240 -960 2 0 {name=l26 sig_type=std_logic lab=vss}
T {Replica of a bit 0 switch, so that the
diode sees the same drop as a unit} -200 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -820 0 0 {name=MREF
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 -850 -280 -870 {lab=ref_drain}
C {devices/lab_pin.sym} -280 -870 2 0 {name=l30 sig_type=std_logic lab=ref_drain}
N -280 -790 -280 -770 {lab=vss}
C {devices/lab_pin.sym} -280 -770 2 0 {name=l32 sig_type=std_logic lab=vss}
N -320 -820 -350 -820 {lab=iref}
C {devices/lab_pin.sym} -350 -820 0 0 {name=l34 sig_type=std_logic lab=iref}
N -280 -820 -240 -820 {lab=vss}
C {devices/lab_pin.sym} -240 -820 2 0 {name=l36 sig_type=std_logic lab=vss}
T {One unit, 1:1 to every sink} -200 -860 0 0 0.25 0.25 {}
T {DAC I} -420 -660 0 0 0.4 0.4 {}
T {Switches w = 2^k x 1.5u, all at the current density of the replica.
A switch with its gate at vdd also cascodes its sinks when ibias is high.} -200 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -520 0 0 {name=MSWI0
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 -550 -280 -570 {lab=ibias_i}
C {devices/lab_pin.sym} -280 -570 2 0 {name=l42 sig_type=std_logic lab=ibias_i}
N -280 -490 -280 -470 {lab=sink_i0}
C {devices/lab_pin.sym} -280 -470 2 0 {name=l44 sig_type=std_logic lab=sink_i0}
N -320 -520 -350 -520 {lab=code_i0}
C {devices/lab_pin.sym} -350 -520 0 0 {name=l46 sig_type=std_logic lab=code_i0}
N -280 -520 -240 -520 {lab=vss}
C {devices/lab_pin.sym} -240 -520 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -520 0 0 {name=MSWI1
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -550 120 -570 {lab=ibias_i}
C {devices/lab_pin.sym} 120 -570 2 0 {name=l51 sig_type=std_logic lab=ibias_i}
N 120 -490 120 -470 {lab=sink_i1}
C {devices/lab_pin.sym} 120 -470 2 0 {name=l53 sig_type=std_logic lab=sink_i1}
N 80 -520 50 -520 {lab=code_i1}
C {devices/lab_pin.sym} 50 -520 0 0 {name=l55 sig_type=std_logic lab=code_i1}
N 120 -520 160 -520 {lab=vss}
C {devices/lab_pin.sym} 160 -520 2 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -520 0 0 {name=MSWI2
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 -550 520 -570 {lab=ibias_i}
C {devices/lab_pin.sym} 520 -570 2 0 {name=l60 sig_type=std_logic lab=ibias_i}
N 520 -490 520 -470 {lab=sink_i2}
C {devices/lab_pin.sym} 520 -470 2 0 {name=l62 sig_type=std_logic lab=sink_i2}
N 480 -520 450 -520 {lab=code_i2}
C {devices/lab_pin.sym} 450 -520 0 0 {name=l64 sig_type=std_logic lab=code_i2}
N 520 -520 560 -520 {lab=vss}
C {devices/lab_pin.sym} 560 -520 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -520 0 0 {name=MSWI3
l=0.13u
w=12u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -550 920 -570 {lab=ibias_i}
C {devices/lab_pin.sym} 920 -570 2 0 {name=l69 sig_type=std_logic lab=ibias_i}
N 920 -490 920 -470 {lab=sink_i3}
C {devices/lab_pin.sym} 920 -470 2 0 {name=l71 sig_type=std_logic lab=sink_i3}
N 880 -520 850 -520 {lab=code_i3}
C {devices/lab_pin.sym} 850 -520 0 0 {name=l73 sig_type=std_logic lab=code_i3}
N 920 -520 960 -520 {lab=vss}
C {devices/lab_pin.sym} 960 -520 2 0 {name=l75 sig_type=std_logic lab=vss}
T {Unit sinks w=6u l=4u: long L for matching, VGS about 0.5 V at 20 uA, saturated with ibias down to 0.35 V.
Every unit is its own instance so that mismatch is drawn per unit.} -420 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -290 0 0 {name=MUI0_0
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 -320 -280 -340 {lab=sink_i0}
C {devices/lab_pin.sym} -280 -340 2 0 {name=l79 sig_type=std_logic lab=sink_i0}
N -280 -260 -280 -240 {lab=vss}
C {devices/lab_pin.sym} -280 -240 2 0 {name=l81 sig_type=std_logic lab=vss}
N -320 -290 -350 -290 {lab=iref}
C {devices/lab_pin.sym} -350 -290 0 0 {name=l83 sig_type=std_logic lab=iref}
N -280 -290 -240 -290 {lab=vss}
C {devices/lab_pin.sym} -240 -290 2 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -120 0 0 {name=MUI1_0
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 -150 -280 -170 {lab=sink_i1}
C {devices/lab_pin.sym} -280 -170 2 0 {name=l88 sig_type=std_logic lab=sink_i1}
N -280 -90 -280 -70 {lab=vss}
C {devices/lab_pin.sym} -280 -70 2 0 {name=l90 sig_type=std_logic lab=vss}
N -320 -120 -350 -120 {lab=iref}
C {devices/lab_pin.sym} -350 -120 0 0 {name=l92 sig_type=std_logic lab=iref}
N -280 -120 -240 -120 {lab=vss}
C {devices/lab_pin.sym} -240 -120 2 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -120 0 0 {name=MUI1_1
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 -150 -80 -170 {lab=sink_i1}
C {devices/lab_pin.sym} -80 -170 2 0 {name=l97 sig_type=std_logic lab=sink_i1}
N -80 -90 -80 -70 {lab=vss}
C {devices/lab_pin.sym} -80 -70 2 0 {name=l99 sig_type=std_logic lab=vss}
N -120 -120 -150 -120 {lab=iref}
C {devices/lab_pin.sym} -150 -120 0 0 {name=l101 sig_type=std_logic lab=iref}
N -80 -120 -40 -120 {lab=vss}
C {devices/lab_pin.sym} -40 -120 2 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 50 0 0 {name=MUI2_0
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 20 -280 0 {lab=sink_i2}
C {devices/lab_pin.sym} -280 0 2 0 {name=l106 sig_type=std_logic lab=sink_i2}
N -280 80 -280 100 {lab=vss}
C {devices/lab_pin.sym} -280 100 2 0 {name=l108 sig_type=std_logic lab=vss}
N -320 50 -350 50 {lab=iref}
C {devices/lab_pin.sym} -350 50 0 0 {name=l110 sig_type=std_logic lab=iref}
N -280 50 -240 50 {lab=vss}
C {devices/lab_pin.sym} -240 50 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 50 0 0 {name=MUI2_1
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 20 -80 0 {lab=sink_i2}
C {devices/lab_pin.sym} -80 0 2 0 {name=l115 sig_type=std_logic lab=sink_i2}
N -80 80 -80 100 {lab=vss}
C {devices/lab_pin.sym} -80 100 2 0 {name=l117 sig_type=std_logic lab=vss}
N -120 50 -150 50 {lab=iref}
C {devices/lab_pin.sym} -150 50 0 0 {name=l119 sig_type=std_logic lab=iref}
N -80 50 -40 50 {lab=vss}
C {devices/lab_pin.sym} -40 50 2 0 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MUI2_2
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 20 120 0 {lab=sink_i2}
C {devices/lab_pin.sym} 120 0 2 0 {name=l124 sig_type=std_logic lab=sink_i2}
N 120 80 120 100 {lab=vss}
C {devices/lab_pin.sym} 120 100 2 0 {name=l126 sig_type=std_logic lab=vss}
N 80 50 50 50 {lab=iref}
C {devices/lab_pin.sym} 50 50 0 0 {name=l128 sig_type=std_logic lab=iref}
N 120 50 160 50 {lab=vss}
C {devices/lab_pin.sym} 160 50 2 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MUI2_3
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 20 320 0 {lab=sink_i2}
C {devices/lab_pin.sym} 320 0 2 0 {name=l133 sig_type=std_logic lab=sink_i2}
N 320 80 320 100 {lab=vss}
C {devices/lab_pin.sym} 320 100 2 0 {name=l135 sig_type=std_logic lab=vss}
N 280 50 250 50 {lab=iref}
C {devices/lab_pin.sym} 250 50 0 0 {name=l137 sig_type=std_logic lab=iref}
N 320 50 360 50 {lab=vss}
C {devices/lab_pin.sym} 360 50 2 0 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 220 0 0 {name=MUI3_0
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 190 -280 170 {lab=sink_i3}
C {devices/lab_pin.sym} -280 170 2 0 {name=l142 sig_type=std_logic lab=sink_i3}
N -280 250 -280 270 {lab=vss}
C {devices/lab_pin.sym} -280 270 2 0 {name=l144 sig_type=std_logic lab=vss}
N -320 220 -350 220 {lab=iref}
C {devices/lab_pin.sym} -350 220 0 0 {name=l146 sig_type=std_logic lab=iref}
N -280 220 -240 220 {lab=vss}
C {devices/lab_pin.sym} -240 220 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 220 0 0 {name=MUI3_1
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 190 -80 170 {lab=sink_i3}
C {devices/lab_pin.sym} -80 170 2 0 {name=l151 sig_type=std_logic lab=sink_i3}
N -80 250 -80 270 {lab=vss}
C {devices/lab_pin.sym} -80 270 2 0 {name=l153 sig_type=std_logic lab=vss}
N -120 220 -150 220 {lab=iref}
C {devices/lab_pin.sym} -150 220 0 0 {name=l155 sig_type=std_logic lab=iref}
N -80 220 -40 220 {lab=vss}
C {devices/lab_pin.sym} -40 220 2 0 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MUI3_2
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 190 120 170 {lab=sink_i3}
C {devices/lab_pin.sym} 120 170 2 0 {name=l160 sig_type=std_logic lab=sink_i3}
N 120 250 120 270 {lab=vss}
C {devices/lab_pin.sym} 120 270 2 0 {name=l162 sig_type=std_logic lab=vss}
N 80 220 50 220 {lab=iref}
C {devices/lab_pin.sym} 50 220 0 0 {name=l164 sig_type=std_logic lab=iref}
N 120 220 160 220 {lab=vss}
C {devices/lab_pin.sym} 160 220 2 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MUI3_3
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 190 320 170 {lab=sink_i3}
C {devices/lab_pin.sym} 320 170 2 0 {name=l169 sig_type=std_logic lab=sink_i3}
N 320 250 320 270 {lab=vss}
C {devices/lab_pin.sym} 320 270 2 0 {name=l171 sig_type=std_logic lab=vss}
N 280 220 250 220 {lab=iref}
C {devices/lab_pin.sym} 250 220 0 0 {name=l173 sig_type=std_logic lab=iref}
N 320 220 360 220 {lab=vss}
C {devices/lab_pin.sym} 360 220 2 0 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=MUI3_4
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 190 520 170 {lab=sink_i3}
C {devices/lab_pin.sym} 520 170 2 0 {name=l178 sig_type=std_logic lab=sink_i3}
N 520 250 520 270 {lab=vss}
C {devices/lab_pin.sym} 520 270 2 0 {name=l180 sig_type=std_logic lab=vss}
N 480 220 450 220 {lab=iref}
C {devices/lab_pin.sym} 450 220 0 0 {name=l182 sig_type=std_logic lab=iref}
N 520 220 560 220 {lab=vss}
C {devices/lab_pin.sym} 560 220 2 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MUI3_5
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 190 720 170 {lab=sink_i3}
C {devices/lab_pin.sym} 720 170 2 0 {name=l187 sig_type=std_logic lab=sink_i3}
N 720 250 720 270 {lab=vss}
C {devices/lab_pin.sym} 720 270 2 0 {name=l189 sig_type=std_logic lab=vss}
N 680 220 650 220 {lab=iref}
C {devices/lab_pin.sym} 650 220 0 0 {name=l191 sig_type=std_logic lab=iref}
N 720 220 760 220 {lab=vss}
C {devices/lab_pin.sym} 760 220 2 0 {name=l193 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MUI3_6
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 190 920 170 {lab=sink_i3}
C {devices/lab_pin.sym} 920 170 2 0 {name=l196 sig_type=std_logic lab=sink_i3}
N 920 250 920 270 {lab=vss}
C {devices/lab_pin.sym} 920 270 2 0 {name=l198 sig_type=std_logic lab=vss}
N 880 220 850 220 {lab=iref}
C {devices/lab_pin.sym} 850 220 0 0 {name=l200 sig_type=std_logic lab=iref}
N 920 220 960 220 {lab=vss}
C {devices/lab_pin.sym} 960 220 2 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=MUI3_7
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 190 1120 170 {lab=sink_i3}
C {devices/lab_pin.sym} 1120 170 2 0 {name=l205 sig_type=std_logic lab=sink_i3}
N 1120 250 1120 270 {lab=vss}
C {devices/lab_pin.sym} 1120 270 2 0 {name=l207 sig_type=std_logic lab=vss}
N 1080 220 1050 220 {lab=iref}
C {devices/lab_pin.sym} 1050 220 0 0 {name=l209 sig_type=std_logic lab=iref}
N 1120 220 1160 220 {lab=vss}
C {devices/lab_pin.sym} 1160 220 2 0 {name=l211 sig_type=std_logic lab=vss}
T {DAC Q} -420 440 0 0 0.4 0.4 {}
T {Switches w = 2^k x 1.5u, all at the current density of the replica.
A switch with its gate at vdd also cascodes its sinks when ibias is high.} -200 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 580 0 0 {name=MSWQ0
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 550 -280 530 {lab=ibias_q}
C {devices/lab_pin.sym} -280 530 2 0 {name=l216 sig_type=std_logic lab=ibias_q}
N -280 610 -280 630 {lab=sink_q0}
C {devices/lab_pin.sym} -280 630 2 0 {name=l218 sig_type=std_logic lab=sink_q0}
N -320 580 -350 580 {lab=code_q0}
C {devices/lab_pin.sym} -350 580 0 0 {name=l220 sig_type=std_logic lab=code_q0}
N -280 580 -240 580 {lab=vss}
C {devices/lab_pin.sym} -240 580 2 0 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MSWQ1
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 550 120 530 {lab=ibias_q}
C {devices/lab_pin.sym} 120 530 2 0 {name=l225 sig_type=std_logic lab=ibias_q}
N 120 610 120 630 {lab=sink_q1}
C {devices/lab_pin.sym} 120 630 2 0 {name=l227 sig_type=std_logic lab=sink_q1}
N 80 580 50 580 {lab=code_q1}
C {devices/lab_pin.sym} 50 580 0 0 {name=l229 sig_type=std_logic lab=code_q1}
N 120 580 160 580 {lab=vss}
C {devices/lab_pin.sym} 160 580 2 0 {name=l231 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=MSWQ2
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 550 520 530 {lab=ibias_q}
C {devices/lab_pin.sym} 520 530 2 0 {name=l234 sig_type=std_logic lab=ibias_q}
N 520 610 520 630 {lab=sink_q2}
C {devices/lab_pin.sym} 520 630 2 0 {name=l236 sig_type=std_logic lab=sink_q2}
N 480 580 450 580 {lab=code_q2}
C {devices/lab_pin.sym} 450 580 0 0 {name=l238 sig_type=std_logic lab=code_q2}
N 520 580 560 580 {lab=vss}
C {devices/lab_pin.sym} 560 580 2 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 580 0 0 {name=MSWQ3
l=0.13u
w=12u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 550 920 530 {lab=ibias_q}
C {devices/lab_pin.sym} 920 530 2 0 {name=l243 sig_type=std_logic lab=ibias_q}
N 920 610 920 630 {lab=sink_q3}
C {devices/lab_pin.sym} 920 630 2 0 {name=l245 sig_type=std_logic lab=sink_q3}
N 880 580 850 580 {lab=code_q3}
C {devices/lab_pin.sym} 850 580 0 0 {name=l247 sig_type=std_logic lab=code_q3}
N 920 580 960 580 {lab=vss}
C {devices/lab_pin.sym} 960 580 2 0 {name=l249 sig_type=std_logic lab=vss}
T {Unit sinks w=6u l=4u: long L for matching, VGS about 0.5 V at 20 uA, saturated with ibias down to 0.35 V.
Every unit is its own instance so that mismatch is drawn per unit.} -420 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 810 0 0 {name=MUQ0_0
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 780 -280 760 {lab=sink_q0}
C {devices/lab_pin.sym} -280 760 2 0 {name=l253 sig_type=std_logic lab=sink_q0}
N -280 840 -280 860 {lab=vss}
C {devices/lab_pin.sym} -280 860 2 0 {name=l255 sig_type=std_logic lab=vss}
N -320 810 -350 810 {lab=iref}
C {devices/lab_pin.sym} -350 810 0 0 {name=l257 sig_type=std_logic lab=iref}
N -280 810 -240 810 {lab=vss}
C {devices/lab_pin.sym} -240 810 2 0 {name=l259 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 980 0 0 {name=MUQ1_0
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 950 -280 930 {lab=sink_q1}
C {devices/lab_pin.sym} -280 930 2 0 {name=l262 sig_type=std_logic lab=sink_q1}
N -280 1010 -280 1030 {lab=vss}
C {devices/lab_pin.sym} -280 1030 2 0 {name=l264 sig_type=std_logic lab=vss}
N -320 980 -350 980 {lab=iref}
C {devices/lab_pin.sym} -350 980 0 0 {name=l266 sig_type=std_logic lab=iref}
N -280 980 -240 980 {lab=vss}
C {devices/lab_pin.sym} -240 980 2 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 980 0 0 {name=MUQ1_1
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 950 -80 930 {lab=sink_q1}
C {devices/lab_pin.sym} -80 930 2 0 {name=l271 sig_type=std_logic lab=sink_q1}
N -80 1010 -80 1030 {lab=vss}
C {devices/lab_pin.sym} -80 1030 2 0 {name=l273 sig_type=std_logic lab=vss}
N -120 980 -150 980 {lab=iref}
C {devices/lab_pin.sym} -150 980 0 0 {name=l275 sig_type=std_logic lab=iref}
N -80 980 -40 980 {lab=vss}
C {devices/lab_pin.sym} -40 980 2 0 {name=l277 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1150 0 0 {name=MUQ2_0
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 1120 -280 1100 {lab=sink_q2}
C {devices/lab_pin.sym} -280 1100 2 0 {name=l280 sig_type=std_logic lab=sink_q2}
N -280 1180 -280 1200 {lab=vss}
C {devices/lab_pin.sym} -280 1200 2 0 {name=l282 sig_type=std_logic lab=vss}
N -320 1150 -350 1150 {lab=iref}
C {devices/lab_pin.sym} -350 1150 0 0 {name=l284 sig_type=std_logic lab=iref}
N -280 1150 -240 1150 {lab=vss}
C {devices/lab_pin.sym} -240 1150 2 0 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1150 0 0 {name=MUQ2_1
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 1120 -80 1100 {lab=sink_q2}
C {devices/lab_pin.sym} -80 1100 2 0 {name=l289 sig_type=std_logic lab=sink_q2}
N -80 1180 -80 1200 {lab=vss}
C {devices/lab_pin.sym} -80 1200 2 0 {name=l291 sig_type=std_logic lab=vss}
N -120 1150 -150 1150 {lab=iref}
C {devices/lab_pin.sym} -150 1150 0 0 {name=l293 sig_type=std_logic lab=iref}
N -80 1150 -40 1150 {lab=vss}
C {devices/lab_pin.sym} -40 1150 2 0 {name=l295 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1150 0 0 {name=MUQ2_2
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 1120 120 1100 {lab=sink_q2}
C {devices/lab_pin.sym} 120 1100 2 0 {name=l298 sig_type=std_logic lab=sink_q2}
N 120 1180 120 1200 {lab=vss}
C {devices/lab_pin.sym} 120 1200 2 0 {name=l300 sig_type=std_logic lab=vss}
N 80 1150 50 1150 {lab=iref}
C {devices/lab_pin.sym} 50 1150 0 0 {name=l302 sig_type=std_logic lab=iref}
N 120 1150 160 1150 {lab=vss}
C {devices/lab_pin.sym} 160 1150 2 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1150 0 0 {name=MUQ2_3
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 1120 320 1100 {lab=sink_q2}
C {devices/lab_pin.sym} 320 1100 2 0 {name=l307 sig_type=std_logic lab=sink_q2}
N 320 1180 320 1200 {lab=vss}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l309 sig_type=std_logic lab=vss}
N 280 1150 250 1150 {lab=iref}
C {devices/lab_pin.sym} 250 1150 0 0 {name=l311 sig_type=std_logic lab=iref}
N 320 1150 360 1150 {lab=vss}
C {devices/lab_pin.sym} 360 1150 2 0 {name=l313 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1320 0 0 {name=MUQ3_0
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 1290 -280 1270 {lab=sink_q3}
C {devices/lab_pin.sym} -280 1270 2 0 {name=l316 sig_type=std_logic lab=sink_q3}
N -280 1350 -280 1370 {lab=vss}
C {devices/lab_pin.sym} -280 1370 2 0 {name=l318 sig_type=std_logic lab=vss}
N -320 1320 -350 1320 {lab=iref}
C {devices/lab_pin.sym} -350 1320 0 0 {name=l320 sig_type=std_logic lab=iref}
N -280 1320 -240 1320 {lab=vss}
C {devices/lab_pin.sym} -240 1320 2 0 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1320 0 0 {name=MUQ3_1
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 1290 -80 1270 {lab=sink_q3}
C {devices/lab_pin.sym} -80 1270 2 0 {name=l325 sig_type=std_logic lab=sink_q3}
N -80 1350 -80 1370 {lab=vss}
C {devices/lab_pin.sym} -80 1370 2 0 {name=l327 sig_type=std_logic lab=vss}
N -120 1320 -150 1320 {lab=iref}
C {devices/lab_pin.sym} -150 1320 0 0 {name=l329 sig_type=std_logic lab=iref}
N -80 1320 -40 1320 {lab=vss}
C {devices/lab_pin.sym} -40 1320 2 0 {name=l331 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=MUQ3_2
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 1290 120 1270 {lab=sink_q3}
C {devices/lab_pin.sym} 120 1270 2 0 {name=l334 sig_type=std_logic lab=sink_q3}
N 120 1350 120 1370 {lab=vss}
C {devices/lab_pin.sym} 120 1370 2 0 {name=l336 sig_type=std_logic lab=vss}
N 80 1320 50 1320 {lab=iref}
C {devices/lab_pin.sym} 50 1320 0 0 {name=l338 sig_type=std_logic lab=iref}
N 120 1320 160 1320 {lab=vss}
C {devices/lab_pin.sym} 160 1320 2 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MUQ3_3
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 1290 320 1270 {lab=sink_q3}
C {devices/lab_pin.sym} 320 1270 2 0 {name=l343 sig_type=std_logic lab=sink_q3}
N 320 1350 320 1370 {lab=vss}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l345 sig_type=std_logic lab=vss}
N 280 1320 250 1320 {lab=iref}
C {devices/lab_pin.sym} 250 1320 0 0 {name=l347 sig_type=std_logic lab=iref}
N 320 1320 360 1320 {lab=vss}
C {devices/lab_pin.sym} 360 1320 2 0 {name=l349 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1320 0 0 {name=MUQ3_4
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 1290 520 1270 {lab=sink_q3}
C {devices/lab_pin.sym} 520 1270 2 0 {name=l352 sig_type=std_logic lab=sink_q3}
N 520 1350 520 1370 {lab=vss}
C {devices/lab_pin.sym} 520 1370 2 0 {name=l354 sig_type=std_logic lab=vss}
N 480 1320 450 1320 {lab=iref}
C {devices/lab_pin.sym} 450 1320 0 0 {name=l356 sig_type=std_logic lab=iref}
N 520 1320 560 1320 {lab=vss}
C {devices/lab_pin.sym} 560 1320 2 0 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1320 0 0 {name=MUQ3_5
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 1290 720 1270 {lab=sink_q3}
C {devices/lab_pin.sym} 720 1270 2 0 {name=l361 sig_type=std_logic lab=sink_q3}
N 720 1350 720 1370 {lab=vss}
C {devices/lab_pin.sym} 720 1370 2 0 {name=l363 sig_type=std_logic lab=vss}
N 680 1320 650 1320 {lab=iref}
C {devices/lab_pin.sym} 650 1320 0 0 {name=l365 sig_type=std_logic lab=iref}
N 720 1320 760 1320 {lab=vss}
C {devices/lab_pin.sym} 760 1320 2 0 {name=l367 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=MUQ3_6
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 1290 920 1270 {lab=sink_q3}
C {devices/lab_pin.sym} 920 1270 2 0 {name=l370 sig_type=std_logic lab=sink_q3}
N 920 1350 920 1370 {lab=vss}
C {devices/lab_pin.sym} 920 1370 2 0 {name=l372 sig_type=std_logic lab=vss}
N 880 1320 850 1320 {lab=iref}
C {devices/lab_pin.sym} 850 1320 0 0 {name=l374 sig_type=std_logic lab=iref}
N 920 1320 960 1320 {lab=vss}
C {devices/lab_pin.sym} 960 1320 2 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1320 0 0 {name=MUQ3_7
l=4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 1290 1120 1270 {lab=sink_q3}
C {devices/lab_pin.sym} 1120 1270 2 0 {name=l379 sig_type=std_logic lab=sink_q3}
N 1120 1350 1120 1370 {lab=vss}
C {devices/lab_pin.sym} 1120 1370 2 0 {name=l381 sig_type=std_logic lab=vss}
N 1080 1320 1050 1320 {lab=iref}
C {devices/lab_pin.sym} 1050 1320 0 0 {name=l383 sig_type=std_logic lab=iref}
N 1120 1320 1160 1320 {lab=vss}
C {devices/lab_pin.sym} 1160 1320 2 0 {name=l385 sig_type=std_logic lab=vss}
T {Enable I = OR of code_i} 1400 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -960 0 0 {name=MNORPI0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 -990 1520 -1010 {lab=vdd}
C {devices/lab_pin.sym} 1520 -1010 2 0 {name=l389 sig_type=std_logic lab=vdd}
N 1520 -930 1520 -910 {lab=nor_i01_mid}
C {devices/lab_pin.sym} 1520 -910 2 0 {name=l391 sig_type=std_logic lab=nor_i01_mid}
N 1480 -960 1450 -960 {lab=code_i0}
C {devices/lab_pin.sym} 1450 -960 0 0 {name=l393 sig_type=std_logic lab=code_i0}
N 1520 -960 1560 -960 {lab=vdd}
C {devices/lab_pin.sym} 1560 -960 2 0 {name=l395 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -820 0 0 {name=MNORPI1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 -850 1520 -870 {lab=nor_i01_mid}
C {devices/lab_pin.sym} 1520 -870 2 0 {name=l398 sig_type=std_logic lab=nor_i01_mid}
N 1520 -790 1520 -770 {lab=nor_i01}
C {devices/lab_pin.sym} 1520 -770 2 0 {name=l400 sig_type=std_logic lab=nor_i01}
N 1480 -820 1450 -820 {lab=code_i1}
C {devices/lab_pin.sym} 1450 -820 0 0 {name=l402 sig_type=std_logic lab=code_i1}
N 1520 -820 1560 -820 {lab=vdd}
C {devices/lab_pin.sym} 1560 -820 2 0 {name=l404 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -660 0 0 {name=MNORNI0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 -690 1520 -710 {lab=nor_i01}
C {devices/lab_pin.sym} 1520 -710 2 0 {name=l407 sig_type=std_logic lab=nor_i01}
N 1520 -630 1520 -610 {lab=vss}
C {devices/lab_pin.sym} 1520 -610 2 0 {name=l409 sig_type=std_logic lab=vss}
N 1480 -660 1450 -660 {lab=code_i0}
C {devices/lab_pin.sym} 1450 -660 0 0 {name=l411 sig_type=std_logic lab=code_i0}
N 1520 -660 1560 -660 {lab=vss}
C {devices/lab_pin.sym} 1560 -660 2 0 {name=l413 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -660 0 0 {name=MNORNI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1700 -690 1700 -710 {lab=nor_i01}
C {devices/lab_pin.sym} 1700 -710 2 0 {name=l416 sig_type=std_logic lab=nor_i01}
N 1700 -630 1700 -610 {lab=vss}
C {devices/lab_pin.sym} 1700 -610 2 0 {name=l418 sig_type=std_logic lab=vss}
N 1660 -660 1630 -660 {lab=code_i1}
C {devices/lab_pin.sym} 1630 -660 0 0 {name=l420 sig_type=std_logic lab=code_i1}
N 1700 -660 1740 -660 {lab=vss}
C {devices/lab_pin.sym} 1740 -660 2 0 {name=l422 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -960 0 0 {name=MNORPI2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1900 -990 1900 -1010 {lab=vdd}
C {devices/lab_pin.sym} 1900 -1010 2 0 {name=l425 sig_type=std_logic lab=vdd}
N 1900 -930 1900 -910 {lab=nor_i23_mid}
C {devices/lab_pin.sym} 1900 -910 2 0 {name=l427 sig_type=std_logic lab=nor_i23_mid}
N 1860 -960 1830 -960 {lab=code_i2}
C {devices/lab_pin.sym} 1830 -960 0 0 {name=l429 sig_type=std_logic lab=code_i2}
N 1900 -960 1940 -960 {lab=vdd}
C {devices/lab_pin.sym} 1940 -960 2 0 {name=l431 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -820 0 0 {name=MNORPI3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1900 -850 1900 -870 {lab=nor_i23_mid}
C {devices/lab_pin.sym} 1900 -870 2 0 {name=l434 sig_type=std_logic lab=nor_i23_mid}
N 1900 -790 1900 -770 {lab=nor_i23}
C {devices/lab_pin.sym} 1900 -770 2 0 {name=l436 sig_type=std_logic lab=nor_i23}
N 1860 -820 1830 -820 {lab=code_i3}
C {devices/lab_pin.sym} 1830 -820 0 0 {name=l438 sig_type=std_logic lab=code_i3}
N 1900 -820 1940 -820 {lab=vdd}
C {devices/lab_pin.sym} 1940 -820 2 0 {name=l440 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -660 0 0 {name=MNORNI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1900 -690 1900 -710 {lab=nor_i23}
C {devices/lab_pin.sym} 1900 -710 2 0 {name=l443 sig_type=std_logic lab=nor_i23}
N 1900 -630 1900 -610 {lab=vss}
C {devices/lab_pin.sym} 1900 -610 2 0 {name=l445 sig_type=std_logic lab=vss}
N 1860 -660 1830 -660 {lab=code_i2}
C {devices/lab_pin.sym} 1830 -660 0 0 {name=l447 sig_type=std_logic lab=code_i2}
N 1900 -660 1940 -660 {lab=vss}
C {devices/lab_pin.sym} 1940 -660 2 0 {name=l449 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -660 0 0 {name=MNORNI3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2080 -690 2080 -710 {lab=nor_i23}
C {devices/lab_pin.sym} 2080 -710 2 0 {name=l452 sig_type=std_logic lab=nor_i23}
N 2080 -630 2080 -610 {lab=vss}
C {devices/lab_pin.sym} 2080 -610 2 0 {name=l454 sig_type=std_logic lab=vss}
N 2040 -660 2010 -660 {lab=code_i3}
C {devices/lab_pin.sym} 2010 -660 0 0 {name=l456 sig_type=std_logic lab=code_i3}
N 2080 -660 2120 -660 {lab=vss}
C {devices/lab_pin.sym} 2120 -660 2 0 {name=l458 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -960 0 0 {name=MNANDPIA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2320 -990 2320 -1010 {lab=vdd}
C {devices/lab_pin.sym} 2320 -1010 2 0 {name=l461 sig_type=std_logic lab=vdd}
N 2320 -930 2320 -910 {lab=en_i}
C {devices/lab_pin.sym} 2320 -910 2 0 {name=l463 sig_type=std_logic lab=en_i}
N 2280 -960 2250 -960 {lab=nor_i01}
C {devices/lab_pin.sym} 2250 -960 0 0 {name=l465 sig_type=std_logic lab=nor_i01}
N 2320 -960 2360 -960 {lab=vdd}
C {devices/lab_pin.sym} 2360 -960 2 0 {name=l467 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -960 0 0 {name=MNANDPIB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2500 -990 2500 -1010 {lab=vdd}
C {devices/lab_pin.sym} 2500 -1010 2 0 {name=l470 sig_type=std_logic lab=vdd}
N 2500 -930 2500 -910 {lab=en_i}
C {devices/lab_pin.sym} 2500 -910 2 0 {name=l472 sig_type=std_logic lab=en_i}
N 2460 -960 2430 -960 {lab=nor_i23}
C {devices/lab_pin.sym} 2430 -960 0 0 {name=l474 sig_type=std_logic lab=nor_i23}
N 2500 -960 2540 -960 {lab=vdd}
C {devices/lab_pin.sym} 2540 -960 2 0 {name=l476 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -800 0 0 {name=MNANDNIA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 -830 2320 -850 {lab=en_i}
C {devices/lab_pin.sym} 2320 -850 2 0 {name=l479 sig_type=std_logic lab=en_i}
N 2320 -770 2320 -750 {lab=nand_i_mid}
C {devices/lab_pin.sym} 2320 -750 2 0 {name=l481 sig_type=std_logic lab=nand_i_mid}
N 2280 -800 2250 -800 {lab=nor_i01}
C {devices/lab_pin.sym} 2250 -800 0 0 {name=l483 sig_type=std_logic lab=nor_i01}
N 2320 -800 2360 -800 {lab=vss}
C {devices/lab_pin.sym} 2360 -800 2 0 {name=l485 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -660 0 0 {name=MNANDNIB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 -690 2320 -710 {lab=nand_i_mid}
C {devices/lab_pin.sym} 2320 -710 2 0 {name=l488 sig_type=std_logic lab=nand_i_mid}
N 2320 -630 2320 -610 {lab=vss}
C {devices/lab_pin.sym} 2320 -610 2 0 {name=l490 sig_type=std_logic lab=vss}
N 2280 -660 2250 -660 {lab=nor_i23}
C {devices/lab_pin.sym} 2250 -660 0 0 {name=l492 sig_type=std_logic lab=nor_i23}
N 2320 -660 2360 -660 {lab=vss}
C {devices/lab_pin.sym} 2360 -660 2 0 {name=l494 sig_type=std_logic lab=vss}
T {NOR2 PMOS 2u for the series stack, NMOS 0.5u.
NAND2 2u on both sides to drive the vga enable logic.} 1400 -560 0 0 0.25 0.25 {}
T {Enable Q = OR of code_q} 1400 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 140 0 0 {name=MNORPQ0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 110 1520 90 {lab=vdd}
C {devices/lab_pin.sym} 1520 90 2 0 {name=l499 sig_type=std_logic lab=vdd}
N 1520 170 1520 190 {lab=nor_q01_mid}
C {devices/lab_pin.sym} 1520 190 2 0 {name=l501 sig_type=std_logic lab=nor_q01_mid}
N 1480 140 1450 140 {lab=code_q0}
C {devices/lab_pin.sym} 1450 140 0 0 {name=l503 sig_type=std_logic lab=code_q0}
N 1520 140 1560 140 {lab=vdd}
C {devices/lab_pin.sym} 1560 140 2 0 {name=l505 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 280 0 0 {name=MNORPQ1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 250 1520 230 {lab=nor_q01_mid}
C {devices/lab_pin.sym} 1520 230 2 0 {name=l508 sig_type=std_logic lab=nor_q01_mid}
N 1520 310 1520 330 {lab=nor_q01}
C {devices/lab_pin.sym} 1520 330 2 0 {name=l510 sig_type=std_logic lab=nor_q01}
N 1480 280 1450 280 {lab=code_q1}
C {devices/lab_pin.sym} 1450 280 0 0 {name=l512 sig_type=std_logic lab=code_q1}
N 1520 280 1560 280 {lab=vdd}
C {devices/lab_pin.sym} 1560 280 2 0 {name=l514 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MNORNQ0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 410 1520 390 {lab=nor_q01}
C {devices/lab_pin.sym} 1520 390 2 0 {name=l517 sig_type=std_logic lab=nor_q01}
N 1520 470 1520 490 {lab=vss}
C {devices/lab_pin.sym} 1520 490 2 0 {name=l519 sig_type=std_logic lab=vss}
N 1480 440 1450 440 {lab=code_q0}
C {devices/lab_pin.sym} 1450 440 0 0 {name=l521 sig_type=std_logic lab=code_q0}
N 1520 440 1560 440 {lab=vss}
C {devices/lab_pin.sym} 1560 440 2 0 {name=l523 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MNORNQ1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1700 410 1700 390 {lab=nor_q01}
C {devices/lab_pin.sym} 1700 390 2 0 {name=l526 sig_type=std_logic lab=nor_q01}
N 1700 470 1700 490 {lab=vss}
C {devices/lab_pin.sym} 1700 490 2 0 {name=l528 sig_type=std_logic lab=vss}
N 1660 440 1630 440 {lab=code_q1}
C {devices/lab_pin.sym} 1630 440 0 0 {name=l530 sig_type=std_logic lab=code_q1}
N 1700 440 1740 440 {lab=vss}
C {devices/lab_pin.sym} 1740 440 2 0 {name=l532 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 140 0 0 {name=MNORPQ2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1900 110 1900 90 {lab=vdd}
C {devices/lab_pin.sym} 1900 90 2 0 {name=l535 sig_type=std_logic lab=vdd}
N 1900 170 1900 190 {lab=nor_q23_mid}
C {devices/lab_pin.sym} 1900 190 2 0 {name=l537 sig_type=std_logic lab=nor_q23_mid}
N 1860 140 1830 140 {lab=code_q2}
C {devices/lab_pin.sym} 1830 140 0 0 {name=l539 sig_type=std_logic lab=code_q2}
N 1900 140 1940 140 {lab=vdd}
C {devices/lab_pin.sym} 1940 140 2 0 {name=l541 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 280 0 0 {name=MNORPQ3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1900 250 1900 230 {lab=nor_q23_mid}
C {devices/lab_pin.sym} 1900 230 2 0 {name=l544 sig_type=std_logic lab=nor_q23_mid}
N 1900 310 1900 330 {lab=nor_q23}
C {devices/lab_pin.sym} 1900 330 2 0 {name=l546 sig_type=std_logic lab=nor_q23}
N 1860 280 1830 280 {lab=code_q3}
C {devices/lab_pin.sym} 1830 280 0 0 {name=l548 sig_type=std_logic lab=code_q3}
N 1900 280 1940 280 {lab=vdd}
C {devices/lab_pin.sym} 1940 280 2 0 {name=l550 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 440 0 0 {name=MNORNQ2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1900 410 1900 390 {lab=nor_q23}
C {devices/lab_pin.sym} 1900 390 2 0 {name=l553 sig_type=std_logic lab=nor_q23}
N 1900 470 1900 490 {lab=vss}
C {devices/lab_pin.sym} 1900 490 2 0 {name=l555 sig_type=std_logic lab=vss}
N 1860 440 1830 440 {lab=code_q2}
C {devices/lab_pin.sym} 1830 440 0 0 {name=l557 sig_type=std_logic lab=code_q2}
N 1900 440 1940 440 {lab=vss}
C {devices/lab_pin.sym} 1940 440 2 0 {name=l559 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 440 0 0 {name=MNORNQ3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2080 410 2080 390 {lab=nor_q23}
C {devices/lab_pin.sym} 2080 390 2 0 {name=l562 sig_type=std_logic lab=nor_q23}
N 2080 470 2080 490 {lab=vss}
C {devices/lab_pin.sym} 2080 490 2 0 {name=l564 sig_type=std_logic lab=vss}
N 2040 440 2010 440 {lab=code_q3}
C {devices/lab_pin.sym} 2010 440 0 0 {name=l566 sig_type=std_logic lab=code_q3}
N 2080 440 2120 440 {lab=vss}
C {devices/lab_pin.sym} 2120 440 2 0 {name=l568 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 140 0 0 {name=MNANDPQA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2320 110 2320 90 {lab=vdd}
C {devices/lab_pin.sym} 2320 90 2 0 {name=l571 sig_type=std_logic lab=vdd}
N 2320 170 2320 190 {lab=en_q}
C {devices/lab_pin.sym} 2320 190 2 0 {name=l573 sig_type=std_logic lab=en_q}
N 2280 140 2250 140 {lab=nor_q01}
C {devices/lab_pin.sym} 2250 140 0 0 {name=l575 sig_type=std_logic lab=nor_q01}
N 2320 140 2360 140 {lab=vdd}
C {devices/lab_pin.sym} 2360 140 2 0 {name=l577 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 140 0 0 {name=MNANDPQB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2500 110 2500 90 {lab=vdd}
C {devices/lab_pin.sym} 2500 90 2 0 {name=l580 sig_type=std_logic lab=vdd}
N 2500 170 2500 190 {lab=en_q}
C {devices/lab_pin.sym} 2500 190 2 0 {name=l582 sig_type=std_logic lab=en_q}
N 2460 140 2430 140 {lab=nor_q23}
C {devices/lab_pin.sym} 2430 140 0 0 {name=l584 sig_type=std_logic lab=nor_q23}
N 2500 140 2540 140 {lab=vdd}
C {devices/lab_pin.sym} 2540 140 2 0 {name=l586 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MNANDNQA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 270 2320 250 {lab=en_q}
C {devices/lab_pin.sym} 2320 250 2 0 {name=l589 sig_type=std_logic lab=en_q}
N 2320 330 2320 350 {lab=nand_q_mid}
C {devices/lab_pin.sym} 2320 350 2 0 {name=l591 sig_type=std_logic lab=nand_q_mid}
N 2280 300 2250 300 {lab=nor_q01}
C {devices/lab_pin.sym} 2250 300 0 0 {name=l593 sig_type=std_logic lab=nor_q01}
N 2320 300 2360 300 {lab=vss}
C {devices/lab_pin.sym} 2360 300 2 0 {name=l595 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 440 0 0 {name=MNANDNQB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 410 2320 390 {lab=nand_q_mid}
C {devices/lab_pin.sym} 2320 390 2 0 {name=l598 sig_type=std_logic lab=nand_q_mid}
N 2320 470 2320 490 {lab=vss}
C {devices/lab_pin.sym} 2320 490 2 0 {name=l600 sig_type=std_logic lab=vss}
N 2280 440 2250 440 {lab=nor_q23}
C {devices/lab_pin.sym} 2250 440 0 0 {name=l602 sig_type=std_logic lab=nor_q23}
N 2320 440 2360 440 {lab=vss}
C {devices/lab_pin.sym} 2360 440 2 0 {name=l604 sig_type=std_logic lab=vss}
