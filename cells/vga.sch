v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=tx}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=sgnd_tx}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=sgnd_rx}
C {iopin.sym} -400 -440 0 0 {name=p10 lab=bgnd_tx}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=bgnd_rx}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=gtx}
C {iopin.sym} -400 -320 0 0 {name=p13 lab=dtx}
C {iopin.sym} -400 -280 0 0 {name=p14 lab=grx}
C {iopin.sym} -400 -240 0 0 {name=p15 lab=drx}
T {Bidirectional cascode VGA} -400 -1000 0 0 0.6 0.6 {}
T {TX cascode} 0 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -700 0 0 {name=M1 w=12e-6 l=0.13e-6 ng=8 m=8 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 20 -730 2 0 {name=l1 sig_type=std_logic lab=xtx}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 20 -670 2 0 {name=l3 sig_type=std_logic lab=sgnd_tx}
C {lab_pin.sym} 20 -700 2 0 {name=l4 sig_type=std_logic lab=vss}
T {8 x 12 um: 100 uA/um at 9.6 mA. Eight instances cut the 40 ohm per-device gate resistance} 60 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -550 0 0 {name=M2 w=12e-6 l=0.13e-6 ng=8 m=8 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 20 -580 2 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 -550 0 0 {name=l6 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 20 -520 2 0 {name=l7 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 20 -550 2 0 {name=l8 sig_type=std_logic lab=vss}
T {as M1: low VGS leaves M1 about 0.35 V of VDS} 60 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 -370 0 0 {name=l10 sig_type=std_logic lab=gtx}
T {1 pF DC block, six times the gate capacitance} 60 -440 0 0 0.2 0.2 {}
T {RX cascode} 800 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 -700 0 0 {name=M3 w=12e-6 l=0.13e-6 ng=8 m=8 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 820 -730 2 0 {name=l13 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 780 -700 0 0 {name=l14 sig_type=std_logic lab=grx}
C {lab_pin.sym} 820 -670 2 0 {name=l15 sig_type=std_logic lab=sgnd_rx}
C {lab_pin.sym} 820 -700 2 0 {name=l16 sig_type=std_logic lab=vss}
T {as M1} 860 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 -550 0 0 {name=M4 w=12e-6 l=0.13e-6 ng=8 m=8 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 820 -580 2 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 -550 0 0 {name=l18 sig_type=std_logic lab=crx}
C {lab_pin.sym} 820 -520 2 0 {name=l19 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 820 -550 2 0 {name=l20 sig_type=std_logic lab=vss}
T {as M2} 860 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 -370 0 0 {name=l22 sig_type=std_logic lab=grx}
T {as C1} 860 -440 0 0 0.2 0.2 {}
T {Port loads} 1600 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1600 -700 0 0 {name=R3 w=2e-6 l=2e-6 model=rppd body=vss b=0 m=1}
C {lab_pin.sym} 1600 -730 0 0 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 1600 -670 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {295 ohm: keeps the port resistance near its on value when the gate is off} 1660 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -500 0 0 {name=R4 w=2e-6 l=2e-6 model=rppd body=vss b=0 m=1}
C {lab_pin.sym} 1600 -530 0 0 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 1600 -470 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {as R3} 1660 -540 0 0 0.2 0.2 {}
T {Bias input and direction steering} 0 -180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 w=96e-6 l=0.5e-6 ng=16 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 20 -30 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 2 0 {name=l31 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {input diode: VSG about 0.55 V at 300 uA, long for low output conductance} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M6 w=96e-6 l=0.5e-6 ng=16 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 270 -30 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 270 30 2 0 {name=l35 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 270 0 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {1:1 copy of M5} 310 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M7 w=20e-6 l=0.13e-6 ng=4 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 520 -30 2 0 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 480 0 0 0 {name=l38 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 520 30 2 0 {name=l39 sig_type=std_logic lab=dtx}
C {lab_pin.sym} 520 0 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {steering switch: small drop at 300 uA} 560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M8 w=20e-6 l=0.13e-6 ng=4 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 770 -30 2 0 {name=l41 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 730 0 0 0 {name=l42 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 770 30 2 0 {name=l43 sig_type=std_logic lab=drx}
C {lab_pin.sym} 770 0 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {as M7} 810 -40 0 0 0.2 0.2 {}
T {TX mirror diode with replica cascode} 0 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M9 w=3e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 320 2 0 {name=l45 sig_type=std_logic lab=dtx}
C {lab_pin.sym} -20 350 0 0 {name=l46 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 20 380 2 0 {name=l47 sig_type=std_logic lab=rtx}
C {lab_pin.sym} 20 350 2 0 {name=l48 sig_type=std_logic lab=vss}
T {replica of M2 at 1/32: M10 sees the VDS of M1} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M10 w=3e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 470 2 0 {name=l49 sig_type=std_logic lab=rtx}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=dtx}
C {lab_pin.sym} 20 530 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 2 0 {name=l52 sig_type=std_logic lab=vss}
T {M1/32, so N = 32} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M11 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 320 470 2 0 {name=l53 sig_type=std_logic lab=dtx}
C {lab_pin.sym} 280 500 0 0 {name=l54 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 320 530 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 2 0 {name=l56 sig_type=std_logic lab=vss}
T {pulls the M1 gate to vss when TX is off} 360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 500 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1}
C {lab_pin.sym} 550 470 0 0 {name=l57 sig_type=std_logic lab=dtx}
C {lab_pin.sym} 550 530 0 0 {name=l58 sig_type=std_logic lab=bgnd_tx}
T {0.5 pF diode bypass} 610 460 0 0 0.2 0.2 {}
T {RX mirror diode with replica cascode} 800 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=M12 w=3e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 820 320 2 0 {name=l59 sig_type=std_logic lab=drx}
C {lab_pin.sym} 780 350 0 0 {name=l60 sig_type=std_logic lab=crx}
C {lab_pin.sym} 820 380 2 0 {name=l61 sig_type=std_logic lab=rrx}
C {lab_pin.sym} 820 350 2 0 {name=l62 sig_type=std_logic lab=vss}
T {as M9} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M13 w=3e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 820 470 2 0 {name=l63 sig_type=std_logic lab=rrx}
C {lab_pin.sym} 780 500 0 0 {name=l64 sig_type=std_logic lab=drx}
C {lab_pin.sym} 820 530 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 2 0 {name=l66 sig_type=std_logic lab=vss}
T {as M10} 860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M14 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1120 470 2 0 {name=l67 sig_type=std_logic lab=drx}
C {lab_pin.sym} 1080 500 0 0 {name=l68 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 1120 530 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 500 2 0 {name=l70 sig_type=std_logic lab=vss}
T {as M11} 1160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 500 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1}
C {lab_pin.sym} 1350 470 0 0 {name=l71 sig_type=std_logic lab=drx}
C {lab_pin.sym} 1350 530 0 0 {name=l72 sig_type=std_logic lab=bgnd_rx}
T {as C3} 1410 460 0 0 0.2 0.2 {}
T {Cascode gate filters} 1600 -180 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l73 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 1600 30 0 0 {name=l74 sig_type=std_logic lab=ctx}
T {21 kohm: with C5 a 21 ns low-pass against supply ripple} 1660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C5 model=cap_cmim w=26e-6 l=26e-6 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l75 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 1600 230 0 0 {name=l76 sig_type=std_logic lab=bgnd_tx}
T {1 pF, also the RF ground of the M2 gate} 1660 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rppd body=vss b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l77 sig_type=std_logic lab=prx}
C {lab_pin.sym} 1900 30 0 0 {name=l78 sig_type=std_logic lab=crx}
T {as R5} 1960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 200 0 0 {name=C6 model=cap_cmim w=26e-6 l=26e-6 m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l79 sig_type=std_logic lab=crx}
C {lab_pin.sym} 1900 230 0 0 {name=l80 sig_type=std_logic lab=bgnd_rx}
T {as C5} 1960 160 0 0 0.2 0.2 {}
T {Idle clamps} 2200 -180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M15 w=8e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2220 -30 2 0 {name=l81 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 2180 0 0 0 {name=l82 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 2220 30 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 2 0 {name=l84 sig_type=std_logic lab=vss}
T {grounds the idle cascode node: the M1 gate still swings with port a} 2260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 0 0 0 {name=M16 w=10e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2470 -30 2 0 {name=l85 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 2430 0 0 0 {name=l86 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 2470 30 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2470 0 2 0 {name=l88 sig_type=std_logic lab=vss}
T {holds the idle cascode gate at vss without the 21 ns tail} 2510 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=M17 w=8e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2220 220 2 0 {name=l89 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 2180 250 0 0 {name=l90 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 2220 280 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 250 2 0 {name=l92 sig_type=std_logic lab=vss}
T {as M15} 2260 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 250 0 0 {name=M18 w=10e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2470 220 2 0 {name=l93 sig_type=std_logic lab=crx}
C {lab_pin.sym} 2430 250 0 0 {name=l94 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 2470 280 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2470 250 2 0 {name=l96 sig_type=std_logic lab=vss}
T {as M16} 2510 210 0 0 0.2 0.2 {}
T {Direction and enable logic, minimum size} 0 720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M19 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 20 870 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=tx}
C {lab_pin.sym} 20 930 2 0 {name=l99 sig_type=std_logic lab=txb}
C {lab_pin.sym} 20 900 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=M20 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 1020 2 0 {name=l101 sig_type=std_logic lab=txb}
C {lab_pin.sym} -20 1050 0 0 {name=l102 sig_type=std_logic lab=tx}
C {lab_pin.sym} 20 1080 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1050 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 900 0 0 {name=M21 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 270 870 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 900 0 0 {name=l106 sig_type=std_logic lab=tx}
C {lab_pin.sym} 270 930 2 0 {name=l107 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 270 900 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 900 0 0 {name=M22 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 470 870 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 900 0 0 {name=l110 sig_type=std_logic lab=en}
C {lab_pin.sym} 470 930 2 0 {name=l111 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 470 900 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1050 0 0 {name=M23 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 370 1020 2 0 {name=l113 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 330 1050 0 0 {name=l114 sig_type=std_logic lab=tx}
C {lab_pin.sym} 370 1080 2 0 {name=l115 sig_type=std_logic lab=stx}
C {lab_pin.sym} 370 1050 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1200 0 0 {name=M24 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 370 1170 2 0 {name=l117 sig_type=std_logic lab=stx}
C {lab_pin.sym} 330 1200 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 370 1230 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 1200 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=M25 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 720 870 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 900 0 0 {name=l122 sig_type=std_logic lab=txb}
C {lab_pin.sym} 720 930 2 0 {name=l123 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 720 900 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M26 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 920 870 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l126 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 930 2 0 {name=l127 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 920 900 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1050 0 0 {name=M27 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 820 1020 2 0 {name=l129 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 780 1050 0 0 {name=l130 sig_type=std_logic lab=txb}
C {lab_pin.sym} 820 1080 2 0 {name=l131 sig_type=std_logic lab=srx}
C {lab_pin.sym} 820 1050 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M28 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 820 1170 2 0 {name=l133 sig_type=std_logic lab=srx}
C {lab_pin.sym} 780 1200 0 0 {name=l134 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 1230 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 900 0 0 {name=M29 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 1170 870 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 900 0 0 {name=l138 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 1170 930 2 0 {name=l139 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 1170 900 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1050 0 0 {name=M30 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1170 1020 2 0 {name=l141 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 1130 1050 0 0 {name=l142 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 1170 1080 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 1050 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M31 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 1420 870 2 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l146 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 1420 930 2 0 {name=l147 sig_type=std_logic lab=prx}
C {lab_pin.sym} 1420 900 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1050 0 0 {name=M32 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1420 1020 2 0 {name=l149 sig_type=std_logic lab=prx}
C {lab_pin.sym} 1380 1050 0 0 {name=l150 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 1420 1080 2 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1050 2 0 {name=l152 sig_type=std_logic lab=vss}
T {txb = not tx, ntx = not (tx and en), nrx = not (txb and en), ptx = not ntx, prx = not nrx} 0 1300 0 0 0.3 0.3 {}
