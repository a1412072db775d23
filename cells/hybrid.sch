v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=thru}
C {iopin.sym} -600 -140 0 0 {name=p3 lab=cpl}
C {iopin.sym} -600 -110 0 0 {name=p4 lab=iso}
C {iopin.sym} -600 -80 0 0 {name=p5 lab=vss}
T {Lumped quadrature hybrid} -600 -300 0 0 0.4 0.4 {}
C {coil_pair.sym} 0 -180 0 0 {name=T1
l=353p
k=0.75}
N -40 -210 -70 -210 {lab=in}
C {lab_pin.sym} -70 -210 0 0 {name=l1 sig_type=std_logic lab=in}
N -40 -150 -70 -150 {lab=thru}
C {lab_pin.sym} -70 -150 0 0 {name=l2 sig_type=std_logic lab=thru}
N 40 -210 70 -210 {lab=cpl}
C {lab_pin.sym} 70 -210 2 0 {name=l3 sig_type=std_logic lab=cpl}
N 40 -150 70 -150 {lab=iso}
C {lab_pin.sym} 70 -150 2 0 {name=l4 sig_type=std_logic lab=iso}
T {sets Zeven x Zodd = 50^2 at 28 GHz,
k=0.75 for a stacked two-layer winding} 60 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 100 0 0 {name=C1
model=cap_cmim
w=3.215u
l=3.215u
m=1
spiceprefix=X}
N -400 70 -430 70 {lab=in}
C {lab_pin.sym} -430 70 0 0 {name=l5 sig_type=std_logic lab=in}
N -400 130 -430 130 {lab=vss}
C {lab_pin.sym} -430 130 0 0 {name=l6 sig_type=std_logic lab=vss}
T {16.0 fF} -360 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=C2
model=cap_cmim
w=2.765u
l=2.765u
m=1
spiceprefix=X}
N -200 70 -230 70 {lab=thru}
C {lab_pin.sym} -230 70 0 0 {name=l7 sig_type=std_logic lab=thru}
N -200 130 -230 130 {lab=vss}
C {lab_pin.sym} -230 130 0 0 {name=l8 sig_type=std_logic lab=vss}
T {11.9 fF} -160 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C3
model=cap_cmim
w=4.220u
l=4.220u
m=1
spiceprefix=X}
N 0 70 -30 70 {lab=cpl}
C {lab_pin.sym} -30 70 0 0 {name=l9 sig_type=std_logic lab=cpl}
N 0 130 -30 130 {lab=vss}
C {lab_pin.sym} -30 130 0 0 {name=l10 sig_type=std_logic lab=vss}
T {27.4 fF} 40 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C4
model=cap_cmim
w=4.585u
l=4.585u
m=1
spiceprefix=X}
N 200 70 170 70 {lab=iso}
C {lab_pin.sym} 170 70 0 0 {name=l11 sig_type=std_logic lab=iso}
N 200 130 170 130 {lab=vss}
C {lab_pin.sym} 170 130 0 0 {name=l12 sig_type=std_logic lab=vss}
T {32.3 fF} 240 90 0 0 0.3 0.3 {}
T {The ground and inter-winding caps differ port by port on purpose. The odd mode of
Q=15 windings is the lossier one and pulls the quadrature off 90 deg, so the caps
were re-centred for 90 deg and equal split with the wire loads in place.} -400 190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 330 0 0 {name=C5
model=cap_cmim
w=7.865u
l=7.865u
m=1
spiceprefix=X}
N -400 300 -430 300 {lab=in}
C {lab_pin.sym} -430 300 0 0 {name=l13 sig_type=std_logic lab=in}
N -400 360 -430 360 {lab=cpl}
C {lab_pin.sym} -430 360 0 0 {name=l14 sig_type=std_logic lab=cpl}
T {94.1 fF inter-winding} -360 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -100 330 0 0 {name=C6
model=cap_cmim
w=6.505u
l=6.505u
m=1
spiceprefix=X}
N -100 300 -130 300 {lab=thru}
C {lab_pin.sym} -130 300 0 0 {name=l15 sig_type=std_logic lab=thru}
N -100 360 -130 360 {lab=iso}
C {lab_pin.sym} -130 360 0 0 {name=l16 sig_type=std_logic lab=iso}
T {64.5 fF inter-winding} -60 320 0 0 0.3 0.3 {}
C {devices/capa.sym} -400 520 0 0 {name=CW1
value=5f
m=1}
N -400 490 -430 490 {lab=in}
C {lab_pin.sym} -430 490 0 0 {name=l17 sig_type=std_logic lab=in}
N -400 550 -430 550 {lab=vss}
C {lab_pin.sym} -430 550 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire load estimate} -360 510 0 0 0.3 0.3 {}
C {devices/capa.sym} -200 520 0 0 {name=CW2
value=5f
m=1}
N -200 490 -230 490 {lab=thru}
C {lab_pin.sym} -230 490 0 0 {name=l19 sig_type=std_logic lab=thru}
N -200 550 -230 550 {lab=vss}
C {lab_pin.sym} -230 550 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wire load estimate} -160 510 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 520 0 0 {name=CW3
value=5f
m=1}
N 0 490 -30 490 {lab=cpl}
C {lab_pin.sym} -30 490 0 0 {name=l21 sig_type=std_logic lab=cpl}
N 0 550 -30 550 {lab=vss}
C {lab_pin.sym} -30 550 0 0 {name=l22 sig_type=std_logic lab=vss}
T {wire load estimate} 40 510 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 520 0 0 {name=CW4
value=5f
m=1}
N 200 490 170 490 {lab=iso}
C {lab_pin.sym} 170 490 0 0 {name=l23 sig_type=std_logic lab=iso}
N 200 550 170 550 {lab=vss}
C {lab_pin.sym} 170 550 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wire load estimate} 240 510 0 0 0.3 0.3 {}
