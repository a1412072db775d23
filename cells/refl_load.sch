v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=p}
C {ipin.sym} -700 -170 0 0 {name=p2 lab=inv}
C {iopin.sym} -700 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -700 -110 0 0 {name=p4 lab=vss}
T {PIVA reflective load} -700 -300 0 0 0.4 0.4 {}
C {coil.sym} 0 -200 0 0 {name=L1
l=287p}
N 0 -230 -30 -230 {lab=p}
C {lab_pin.sym} -30 -230 0 0 {name=l1 sig_type=std_logic lab=p}
N 0 -170 -30 -170 {lab=sw}
C {lab_pin.sym} -30 -170 0 0 {name=l2 sig_type=std_logic lab=sw}
T {series coil, about +j50 ohm
with the switch on} 40 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=89u
ng=89
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -30 50 -30 {lab=sw}
C {lab_pin.sym} 50 -30 2 0 {name=l3 sig_type=std_logic lab=sw}
N -20 0 -50 0 {lab=gate}
C {lab_pin.sym} -50 0 0 0 {name=l4 sig_type=std_logic lab=gate}
N 20 30 50 30 {lab=vss}
C {lab_pin.sym} 50 30 2 0 {name=l5 sig_type=std_logic lab=vss}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 2 0 {name=l6 sig_type=std_logic lab=vss}
T {switch, 1 um fingers for off-state Q;
Ron near 8 ohm, Coff near 38 fF} 40 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1
w=0.5e-6
l=17.63e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 300 -30 270 -30 {lab=sw}
C {lab_pin.sym} 270 -30 0 0 {name=l7 sig_type=std_logic lab=sw}
N 300 30 270 30 {lab=vss}
C {lab_pin.sym} 270 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {balance resistor, 9.2k, adds
off-state loss to match the on state} 340 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 550 0 0 0 {name=C1
model=cap_cmim
w=3.335u
l=3.335u
m=1
spiceprefix=X}
N 550 -30 520 -30 {lab=sw}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=sw}
N 550 30 520 30 {lab=vss}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {17.2 fF} 590 -10 0 0 0.3 0.3 {}
T {C1 tops up the off-state capacitance with MIM so that the
sign step follows the cap corner of the hybrid. Without it
the step moves 4 to 5 deg at wcs and bcs.} 550 80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -250 0 0 0 {name=R2
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -250 -30 -280 -30 {lab=drive}
C {lab_pin.sym} -280 -30 0 0 {name=l11 sig_type=std_logic lab=drive}
N -250 30 -280 30 {lab=gate}
C {lab_pin.sym} -280 30 0 0 {name=l12 sig_type=std_logic lab=gate}
T {gate resistor, 10k,
floats the gate at 28 GHz} -210 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -60 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -530 -90 -500 -90 {lab=vfilt}
C {lab_pin.sym} -500 -90 2 0 {name=l13 sig_type=std_logic lab=vfilt}
N -570 -60 -600 -60 {lab=inv}
C {lab_pin.sym} -600 -60 0 0 {name=l14 sig_type=std_logic lab=inv}
N -530 -30 -500 -30 {lab=drive}
C {lab_pin.sym} -500 -30 2 0 {name=l15 sig_type=std_logic lab=drive}
N -530 -60 -500 -60 {lab=vdd}
C {lab_pin.sym} -500 -60 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {static gate driver on
the filtered supply} -510 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -850 -60 0 0 {name=R3
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -850 -90 -880 -90 {lab=vdd}
C {lab_pin.sym} -880 -90 0 0 {name=l29 sig_type=std_logic lab=vdd}
N -850 -30 -880 -30 {lab=vfilt}
C {lab_pin.sym} -880 -30 0 0 {name=l30 sig_type=std_logic lab=vfilt}
T {10k, with C2 a 20 ns low-pass
on the driver supply} -1050 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -850 100 0 0 {name=C2
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
N -850 70 -880 70 {lab=vfilt}
C {lab_pin.sym} -880 70 0 0 {name=l31 sig_type=std_logic lab=vfilt}
N -850 130 -880 130 {lab=vss}
C {lab_pin.sym} -880 130 0 0 {name=l32 sig_type=std_logic lab=vss}
T {2 pF, fifteen times the switch
gate, so a sign change dips the
drive by about 6%} -810 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 60 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -530 30 -500 30 {lab=drive}
C {lab_pin.sym} -500 30 2 0 {name=l17 sig_type=std_logic lab=drive}
N -570 60 -600 60 {lab=inv}
C {lab_pin.sym} -600 60 0 0 {name=l18 sig_type=std_logic lab=inv}
N -530 90 -500 90 {lab=vss}
C {lab_pin.sym} -500 90 2 0 {name=l19 sig_type=std_logic lab=vss}
N -530 60 -500 60 {lab=vss}
C {lab_pin.sym} -500 60 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} -500 250 0 0 {name=CW1
value=5f
m=1}
N -500 220 -530 220 {lab=p}
C {lab_pin.sym} -530 220 0 0 {name=l21 sig_type=std_logic lab=p}
N -500 280 -530 280 {lab=vss}
C {lab_pin.sym} -530 280 0 0 {name=l22 sig_type=std_logic lab=vss}
T {wire load estimate} -460 240 0 0 0.3 0.3 {}
C {devices/capa.sym} -300 250 0 0 {name=CW2
value=5f
m=1}
N -300 220 -330 220 {lab=sw}
C {lab_pin.sym} -330 220 0 0 {name=l23 sig_type=std_logic lab=sw}
N -300 280 -330 280 {lab=vss}
C {lab_pin.sym} -330 280 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wire load estimate} -260 240 0 0 0.3 0.3 {}
C {devices/capa.sym} -100 250 0 0 {name=CW3
value=5f
m=1}
N -100 220 -130 220 {lab=gate}
C {lab_pin.sym} -130 220 0 0 {name=l25 sig_type=std_logic lab=gate}
N -100 280 -130 280 {lab=vss}
C {lab_pin.sym} -130 280 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire load estimate} -60 240 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 250 0 0 {name=CW4
value=5f
m=1}
N 100 220 70 220 {lab=drive}
C {lab_pin.sym} 70 220 0 0 {name=l27 sig_type=std_logic lab=drive}
N 100 280 70 280 {lab=vss}
C {lab_pin.sym} 70 280 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire load estimate} 140 240 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 250 0 0 {name=CW5
value=5f
m=1}
N 300 220 270 220 {lab=vfilt}
C {lab_pin.sym} 270 220 0 0 {name=l33 sig_type=std_logic lab=vfilt}
N 300 280 270 280 {lab=vss}
C {lab_pin.sym} 270 280 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire load estimate} 340 240 0 0 0.3 0.3 {}
