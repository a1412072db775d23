v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=sum}
C {iopin.sym} -700 -170 0 0 {name=p2 lab=a}
C {iopin.sym} -700 -140 0 0 {name=p3 lab=b}
C {iopin.sym} -700 -110 0 0 {name=p4 lab=vss}
T {Lumped Wilkinson} -700 -300 0 0 0.4 0.4 {}
C {coil.sym} -300 -200 0 0 {name=L1
l=403p}
N -300 -230 -330 -230 {lab=sum}
C {lab_pin.sym} -330 -230 0 0 {name=l1 sig_type=std_logic lab=sum}
N -300 -170 -330 -170 {lab=a}
C {lab_pin.sym} -330 -170 0 0 {name=l2 sig_type=std_logic lab=a}
T {70.7 ohm quarter-wave section} -260 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C1
model=cap_cmim
w=6.755u
l=6.755u
m=1
spiceprefix=X}
N -400 -30 -430 -30 {lab=sum}
C {lab_pin.sym} -430 -30 0 0 {name=l3 sig_type=std_logic lab=sum}
N -400 30 -430 30 {lab=vss}
C {lab_pin.sym} -430 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {69.5 fF: with 5 fF of wire, the 70.7 ohm section at 28 GHz} -360 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C2
model=cap_cmim
w=6.775u
l=6.775u
m=1
spiceprefix=X}
N -200 -30 -230 -30 {lab=a}
C {lab_pin.sym} -230 -30 0 0 {name=l5 sig_type=std_logic lab=a}
N -200 30 -230 30 {lab=vss}
C {lab_pin.sym} -230 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {69.9 fF: arm end of the 70.7 ohm section, with 5 fF of wire} -160 -10 0 0 0.3 0.3 {}
C {coil.sym} 200 -200 0 0 {name=L2
l=403p}
N 200 -230 170 -230 {lab=sum}
C {lab_pin.sym} 170 -230 0 0 {name=l7 sig_type=std_logic lab=sum}
N 200 -170 170 -170 {lab=b}
C {lab_pin.sym} 170 -170 0 0 {name=l8 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C3
model=cap_cmim
w=6.755u
l=6.755u
m=1
spiceprefix=X}
N 100 -30 70 -30 {lab=sum}
C {lab_pin.sym} 70 -30 0 0 {name=l9 sig_type=std_logic lab=sum}
N 100 30 70 30 {lab=vss}
C {lab_pin.sym} 70 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {69.5 fF: with 5 fF of wire, the 70.7 ohm section at 28 GHz} 140 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C4
model=cap_cmim
w=6.775u
l=6.775u
m=1
spiceprefix=X}
N 300 -30 270 -30 {lab=b}
C {lab_pin.sym} 270 -30 0 0 {name=l11 sig_type=std_logic lab=b}
N 300 30 270 30 {lab=vss}
C {lab_pin.sym} 270 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {69.9 fF: arm end of the 70.7 ohm section, with 5 fF of wire} 340 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1
w=4e-6
l=1.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 500 -30 470 -30 {lab=a}
C {lab_pin.sym} 470 -30 0 0 {name=l13 sig_type=std_logic lab=a}
N 500 30 470 30 {lab=b}
C {lab_pin.sym} 470 30 0 0 {name=l14 sig_type=std_logic lab=b}
T {isolation, 105 ohm to
centre the match over
the cap and res corners} 540 -10 0 0 0.3 0.3 {}
C {devices/capa.sym} -500 250 0 0 {name=CW1
value=5f
m=1}
N -500 220 -530 220 {lab=sum}
C {lab_pin.sym} -530 220 0 0 {name=l15 sig_type=std_logic lab=sum}
N -500 280 -530 280 {lab=vss}
C {lab_pin.sym} -530 280 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wire load estimate} -460 240 0 0 0.3 0.3 {}
C {devices/capa.sym} -300 250 0 0 {name=CW2
value=5f
m=1}
N -300 220 -330 220 {lab=sum}
C {lab_pin.sym} -330 220 0 0 {name=l17 sig_type=std_logic lab=sum}
N -300 280 -330 280 {lab=vss}
C {lab_pin.sym} -330 280 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire load estimate} -260 240 0 0 0.3 0.3 {}
C {devices/capa.sym} -100 250 0 0 {name=CW3
value=5f
m=1}
N -100 220 -130 220 {lab=a}
C {lab_pin.sym} -130 220 0 0 {name=l19 sig_type=std_logic lab=a}
N -100 280 -130 280 {lab=vss}
C {lab_pin.sym} -130 280 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wire load estimate} -60 240 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 250 0 0 {name=CW4
value=5f
m=1}
N 100 220 70 220 {lab=b}
C {lab_pin.sym} 70 220 0 0 {name=l21 sig_type=std_logic lab=b}
N 100 280 70 280 {lab=vss}
C {lab_pin.sym} 70 280 0 0 {name=l22 sig_type=std_logic lab=vss}
T {wire load estimate} 140 240 0 0 0.3 0.3 {}
