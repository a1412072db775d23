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
T {TX common source} 0 -820 0 0 0.4 0.4 {}
T {eight 12 um instances: 96 um at 75 uA/um for fT, each with its own gate resistance and mismatch draw} 0 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -700 0 0 {name=M1a w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 20 -730 2 0 {name=l1 sig_type=std_logic lab=xtx}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 20 -670 2 0 {name=l3 sig_type=std_logic lab=sgnd_tx}
C {lab_pin.sym} 20 -700 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 -700 0 0 {name=M1b w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 180 -730 2 0 {name=l5 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 140 -700 0 0 {name=l6 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 180 -670 2 0 {name=l7 sig_type=std_logic lab=sgnd_tx}
C {lab_pin.sym} 180 -700 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 320 -700 0 0 {name=M1c w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 340 -730 2 0 {name=l9 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 300 -700 0 0 {name=l10 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 340 -670 2 0 {name=l11 sig_type=std_logic lab=sgnd_tx}
C {lab_pin.sym} 340 -700 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 -700 0 0 {name=M1d w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 500 -730 2 0 {name=l13 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 460 -700 0 0 {name=l14 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 500 -670 2 0 {name=l15 sig_type=std_logic lab=sgnd_tx}
C {lab_pin.sym} 500 -700 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 640 -700 0 0 {name=M1e w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 660 -730 2 0 {name=l17 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 620 -700 0 0 {name=l18 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 660 -670 2 0 {name=l19 sig_type=std_logic lab=sgnd_tx}
C {lab_pin.sym} 660 -700 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 -700 0 0 {name=M1f w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 820 -730 2 0 {name=l21 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 780 -700 0 0 {name=l22 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 820 -670 2 0 {name=l23 sig_type=std_logic lab=sgnd_tx}
C {lab_pin.sym} 820 -700 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 960 -700 0 0 {name=M1g w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 980 -730 2 0 {name=l25 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 940 -700 0 0 {name=l26 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 980 -670 2 0 {name=l27 sig_type=std_logic lab=sgnd_tx}
C {lab_pin.sym} 980 -700 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 -700 0 0 {name=M1h w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 1140 -730 2 0 {name=l29 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 1100 -700 0 0 {name=l30 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 1140 -670 2 0 {name=l31 sig_type=std_logic lab=sgnd_tx}
C {lab_pin.sym} 1140 -700 2 0 {name=l32 sig_type=std_logic lab=vss}
T {TX cascode} 0 -570 0 0 0.4 0.4 {}
T {eight 18 um instances: low enough VGS to keep M1 saturated at 1.08 V} 0 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -450 0 0 {name=M2a w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 20 -480 2 0 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 -450 0 0 {name=l34 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 20 -420 2 0 {name=l35 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 20 -450 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 -450 0 0 {name=M2b w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 180 -480 2 0 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} 140 -450 0 0 {name=l38 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 180 -420 2 0 {name=l39 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 180 -450 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 320 -450 0 0 {name=M2c w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 340 -480 2 0 {name=l41 sig_type=std_logic lab=b}
C {lab_pin.sym} 300 -450 0 0 {name=l42 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 340 -420 2 0 {name=l43 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 340 -450 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 -450 0 0 {name=M2d w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 500 -480 2 0 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 460 -450 0 0 {name=l46 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 500 -420 2 0 {name=l47 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 500 -450 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 640 -450 0 0 {name=M2e w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 660 -480 2 0 {name=l49 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -450 0 0 {name=l50 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 660 -420 2 0 {name=l51 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 660 -450 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 -450 0 0 {name=M2f w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 820 -480 2 0 {name=l53 sig_type=std_logic lab=b}
C {lab_pin.sym} 780 -450 0 0 {name=l54 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 820 -420 2 0 {name=l55 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 820 -450 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 960 -450 0 0 {name=M2g w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 980 -480 2 0 {name=l57 sig_type=std_logic lab=b}
C {lab_pin.sym} 940 -450 0 0 {name=l58 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 980 -420 2 0 {name=l59 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 980 -450 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 -450 0 0 {name=M2h w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 1140 -480 2 0 {name=l61 sig_type=std_logic lab=b}
C {lab_pin.sym} 1100 -450 0 0 {name=l62 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 1140 -420 2 0 {name=l63 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 1140 -450 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -650 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1}
C {lab_pin.sym} 1400 -680 0 0 {name=l65 sig_type=std_logic lab=a}
C {lab_pin.sym} 1400 -620 0 0 {name=l66 sig_type=std_logic lab=gtx}
T {1 pF DC block, about six times the gate capacitance} 1460 -690 0 0 0.2 0.2 {}
T {RX common source} 0 -320 0 0 0.4 0.4 {}
T {as M1} 0 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -200 0 0 {name=M3a w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 20 -230 2 0 {name=l67 sig_type=std_logic lab=xrx}
C {lab_pin.sym} -20 -200 0 0 {name=l68 sig_type=std_logic lab=grx}
C {lab_pin.sym} 20 -170 2 0 {name=l69 sig_type=std_logic lab=sgnd_rx}
C {lab_pin.sym} 20 -200 2 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 -200 0 0 {name=M3b w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 180 -230 2 0 {name=l71 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 140 -200 0 0 {name=l72 sig_type=std_logic lab=grx}
C {lab_pin.sym} 180 -170 2 0 {name=l73 sig_type=std_logic lab=sgnd_rx}
C {lab_pin.sym} 180 -200 2 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 320 -200 0 0 {name=M3c w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 340 -230 2 0 {name=l75 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 300 -200 0 0 {name=l76 sig_type=std_logic lab=grx}
C {lab_pin.sym} 340 -170 2 0 {name=l77 sig_type=std_logic lab=sgnd_rx}
C {lab_pin.sym} 340 -200 2 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 -200 0 0 {name=M3d w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 500 -230 2 0 {name=l79 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 460 -200 0 0 {name=l80 sig_type=std_logic lab=grx}
C {lab_pin.sym} 500 -170 2 0 {name=l81 sig_type=std_logic lab=sgnd_rx}
C {lab_pin.sym} 500 -200 2 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 640 -200 0 0 {name=M3e w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 660 -230 2 0 {name=l83 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 620 -200 0 0 {name=l84 sig_type=std_logic lab=grx}
C {lab_pin.sym} 660 -170 2 0 {name=l85 sig_type=std_logic lab=sgnd_rx}
C {lab_pin.sym} 660 -200 2 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 -200 0 0 {name=M3f w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 820 -230 2 0 {name=l87 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 780 -200 0 0 {name=l88 sig_type=std_logic lab=grx}
C {lab_pin.sym} 820 -170 2 0 {name=l89 sig_type=std_logic lab=sgnd_rx}
C {lab_pin.sym} 820 -200 2 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 960 -200 0 0 {name=M3g w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 980 -230 2 0 {name=l91 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 940 -200 0 0 {name=l92 sig_type=std_logic lab=grx}
C {lab_pin.sym} 980 -170 2 0 {name=l93 sig_type=std_logic lab=sgnd_rx}
C {lab_pin.sym} 980 -200 2 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 -200 0 0 {name=M3h w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 1140 -230 2 0 {name=l95 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 1100 -200 0 0 {name=l96 sig_type=std_logic lab=grx}
C {lab_pin.sym} 1140 -170 2 0 {name=l97 sig_type=std_logic lab=sgnd_rx}
C {lab_pin.sym} 1140 -200 2 0 {name=l98 sig_type=std_logic lab=vss}
T {RX cascode} 0 -70 0 0 0.4 0.4 {}
T {as M2} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 50 0 0 {name=M4a w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 20 20 2 0 {name=l99 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 50 0 0 {name=l100 sig_type=std_logic lab=crx}
C {lab_pin.sym} 20 80 2 0 {name=l101 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 20 50 2 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 50 0 0 {name=M4b w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 180 20 2 0 {name=l103 sig_type=std_logic lab=a}
C {lab_pin.sym} 140 50 0 0 {name=l104 sig_type=std_logic lab=crx}
C {lab_pin.sym} 180 80 2 0 {name=l105 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 180 50 2 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 320 50 0 0 {name=M4c w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 340 20 2 0 {name=l107 sig_type=std_logic lab=a}
C {lab_pin.sym} 300 50 0 0 {name=l108 sig_type=std_logic lab=crx}
C {lab_pin.sym} 340 80 2 0 {name=l109 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 340 50 2 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 50 0 0 {name=M4d w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 500 20 2 0 {name=l111 sig_type=std_logic lab=a}
C {lab_pin.sym} 460 50 0 0 {name=l112 sig_type=std_logic lab=crx}
C {lab_pin.sym} 500 80 2 0 {name=l113 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 500 50 2 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 640 50 0 0 {name=M4e w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 660 20 2 0 {name=l115 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 50 0 0 {name=l116 sig_type=std_logic lab=crx}
C {lab_pin.sym} 660 80 2 0 {name=l117 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 660 50 2 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 50 0 0 {name=M4f w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 820 20 2 0 {name=l119 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 50 0 0 {name=l120 sig_type=std_logic lab=crx}
C {lab_pin.sym} 820 80 2 0 {name=l121 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 820 50 2 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 960 50 0 0 {name=M4g w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 980 20 2 0 {name=l123 sig_type=std_logic lab=a}
C {lab_pin.sym} 940 50 0 0 {name=l124 sig_type=std_logic lab=crx}
C {lab_pin.sym} 980 80 2 0 {name=l125 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 980 50 2 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 50 0 0 {name=M4h w=18e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 1140 20 2 0 {name=l127 sig_type=std_logic lab=a}
C {lab_pin.sym} 1100 50 0 0 {name=l128 sig_type=std_logic lab=crx}
C {lab_pin.sym} 1140 80 2 0 {name=l129 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 1140 50 2 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -150 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1}
C {lab_pin.sym} 1400 -180 0 0 {name=l131 sig_type=std_logic lab=b}
C {lab_pin.sym} 1400 -120 0 0 {name=l132 sig_type=std_logic lab=grx}
T {as C1} 1460 -190 0 0 0.2 0.2 {}
T {Port loads} 2600 -820 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2600 -700 0 0 {name=R3 w=2e-6 l=16e-6 model=rppd body=vss b=0 m=1}
C {lab_pin.sym} 2600 -730 0 0 {name=l133 sig_type=std_logic lab=a}
C {lab_pin.sym} 2600 -670 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {2 kohm: with the feed coil, centres the port match between code 0 and full code} 2660 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -550 0 0 {name=R4 w=2e-6 l=16e-6 model=rppd body=vss b=0 m=1}
C {lab_pin.sym} 2600 -580 0 0 {name=l135 sig_type=std_logic lab=b}
C {lab_pin.sym} 2600 -520 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {as R3} 2660 -590 0 0 0.2 0.2 {}
T {Bias copy and replica} 0 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M5 w=144e-6 l=0.35e-6 ng=24 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 20 420 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l138 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 480 2 0 {name=l139 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 450 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {input diode at about 2 uA/um: low VDSAT, and ibias high enough for the DAC sinks} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M6 w=864e-6 l=0.35e-6 ng=144 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 20 570 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l142 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 630 2 0 {name=l143 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 600 2 0 {name=l144 sig_type=std_logic lab=vdd}
T {six times M5: 1.8 mA into the replica at full code, saturated with the mirror node at VGS of M1} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C9 model=cap_cmim w=113e-6 l=113e-6 m=1}
C {lab_pin.sym} 0 720 0 0 {name=l145 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 780 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {19 pF: holds VSG of the copy steady against supply ripple} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=C7 model=cap_cmim w=160e-6 l=160e-6 m=1}
C {lab_pin.sym} 0 1020 0 0 {name=l147 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 0 1080 0 0 {name=l148 sig_type=std_logic lab=vss}
T {38 pF: holds the bias at the ripple frequency, and supplies the charge of a gate switched on} 60 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M9 w=24e-6 l=0.13e-6 ng=16 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 1170 2 0 {name=l149 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 1200 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 2 0 {name=l151 sig_type=std_logic lab=rtx}
C {lab_pin.sym} 20 1200 2 0 {name=l152 sig_type=std_logic lab=vss}
T {gate on vdd, wider than an M2 instance so that M10 sees the VDS of M1. Its current then rises with the supply as the copy's does, which holds the bias node under ripple} 60 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M10 w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 1320 2 0 {name=l153 sig_type=std_logic lab=rtx}
C {lab_pin.sym} -20 1350 0 0 {name=l154 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1380 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1350 2 0 {name=l156 sig_type=std_logic lab=vss}
T {one M1 instance: with M13, the replica is M1/4} 60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M12 w=24e-6 l=0.13e-6 ng=16 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 1470 2 0 {name=l157 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 1500 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1530 2 0 {name=l159 sig_type=std_logic lab=rrx}
C {lab_pin.sym} 20 1500 2 0 {name=l160 sig_type=std_logic lab=vss}
T {as M9} 60 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=M13 w=12e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 1620 2 0 {name=l161 sig_type=std_logic lab=rrx}
C {lab_pin.sym} -20 1650 0 0 {name=l162 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1680 2 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1650 2 0 {name=l164 sig_type=std_logic lab=vss}
T {as M10} 60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M35 w=0.5e-6 l=1.5e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 1770 2 0 {name=l165 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 1800 0 0 {name=l166 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 20 1830 2 0 {name=l167 sig_type=std_logic lab=kal}
C {lab_pin.sym} 20 1800 2 0 {name=l168 sig_type=std_logic lab=vss}
T {with M36, about one code step of current while en is low, so that ibias and the bias node stay near their code-1 level} 60 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1950 0 0 {name=M36 w=0.5e-6 l=1.5e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 1920 2 0 {name=l169 sig_type=std_logic lab=kal}
C {lab_pin.sym} -20 1950 0 0 {name=l170 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 20 1980 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1950 2 0 {name=l172 sig_type=std_logic lab=vss}
T {as M35, in series} 60 1910 0 0 0.2 0.2 {}
T {Gate-bias switches} 1400 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=M7 w=160e-6 l=0.13e-6 ng=32 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 1420 420 2 0 {name=l173 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1380 450 0 0 {name=l174 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 1420 480 2 0 {name=l175 sig_type=std_logic lab=dtx}
C {lab_pin.sym} 1420 450 2 0 {name=l176 sig_type=std_logic lab=vdd}
T {with M33, a transmission gate of about 20 ohm, small against C1 at 100 MHz} 1460 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M33 w=60e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1420 570 2 0 {name=l177 sig_type=std_logic lab=dtx}
C {lab_pin.sym} 1380 600 0 0 {name=l178 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 1420 630 2 0 {name=l179 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 600 2 0 {name=l180 sig_type=std_logic lab=vss}
T {NMOS half, for the low bias levels of the low codes} 1460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 750 0 0 {name=M11 w=4e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1420 720 2 0 {name=l181 sig_type=std_logic lab=dtx}
C {lab_pin.sym} 1380 750 0 0 {name=l182 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 1420 780 2 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 750 2 0 {name=l184 sig_type=std_logic lab=vss}
T {holds the idle gate and its coil at vss} 1460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l185 sig_type=std_logic lab=dtx}
C {lab_pin.sym} 1400 930 0 0 {name=l186 sig_type=std_logic lab=bgnd_tx}
T {0.5 pF: RF ground of the gate coil while the switches are off} 1460 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1050 0 0 {name=M8 w=160e-6 l=0.13e-6 ng=32 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 1420 1020 2 0 {name=l187 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1380 1050 0 0 {name=l188 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 1420 1080 2 0 {name=l189 sig_type=std_logic lab=drx}
C {lab_pin.sym} 1420 1050 2 0 {name=l190 sig_type=std_logic lab=vdd}
T {as M7} 1460 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M34 w=60e-6 l=0.13e-6 ng=12 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1420 1170 2 0 {name=l191 sig_type=std_logic lab=drx}
C {lab_pin.sym} 1380 1200 0 0 {name=l192 sig_type=std_logic lab=prx}
C {lab_pin.sym} 1420 1230 2 0 {name=l193 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 1200 2 0 {name=l194 sig_type=std_logic lab=vss}
T {as M33} 1460 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1350 0 0 {name=M14 w=4e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1420 1320 2 0 {name=l195 sig_type=std_logic lab=drx}
C {lab_pin.sym} 1380 1350 0 0 {name=l196 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 1420 1380 2 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1350 2 0 {name=l198 sig_type=std_logic lab=vss}
T {as M11} 1460 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1}
C {lab_pin.sym} 1400 1470 0 0 {name=l199 sig_type=std_logic lab=drx}
C {lab_pin.sym} 1400 1530 0 0 {name=l200 sig_type=std_logic lab=bgnd_rx}
T {as C3} 1460 1460 0 0 0.2 0.2 {}
T {Cascode gates} 2600 300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2600 450 0 0 {name=R1 w=0.5e-6 l=1.25e-6 model=rppd body=vss b=0 m=1}
C {lab_pin.sym} 2600 420 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 480 0 0 {name=l202 sig_type=std_logic lab=vcg}
T {775 ohm: with C8, a 12 ns low-pass on the supply of the cascode-gate drivers} 2660 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 600 0 0 {name=C8 model=cap_cmim w=100e-6 l=100e-6 m=1}
C {lab_pin.sym} 2600 570 0 0 {name=l203 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 2600 630 0 0 {name=l204 sig_type=std_logic lab=vss}
T {15 pF, seven times C5, so that a direction change dips vcg by about 12%} 2660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 750 0 0 {name=R5 w=0.5e-6 l=4e-6 model=rppd body=vss b=0 m=1}
C {lab_pin.sym} 2600 720 0 0 {name=l205 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 2600 780 0 0 {name=l206 sig_type=std_logic lab=ctx}
T {2 kohm: isolates the driver from the RF ground of the gate} 2660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 900 0 0 {name=C5 model=cap_cmim w=37e-6 l=37e-6 m=1}
C {lab_pin.sym} 2600 870 0 0 {name=l207 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 2600 930 0 0 {name=l208 sig_type=std_logic lab=bgnd_tx}
T {2 pF: a few ohms at 28 GHz with the 40 pH return} 2660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 1050 0 0 {name=R6 w=0.5e-6 l=4e-6 model=rppd body=vss b=0 m=1}
C {lab_pin.sym} 2600 1020 0 0 {name=l209 sig_type=std_logic lab=prx}
C {lab_pin.sym} 2600 1080 0 0 {name=l210 sig_type=std_logic lab=crx}
T {as R5} 2660 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1200 0 0 {name=C6 model=cap_cmim w=37e-6 l=37e-6 m=1}
C {lab_pin.sym} 2600 1170 0 0 {name=l211 sig_type=std_logic lab=crx}
C {lab_pin.sym} 2600 1230 0 0 {name=l212 sig_type=std_logic lab=bgnd_rx}
T {as C5} 2660 1160 0 0 0.2 0.2 {}
T {Idle clamps} 2600 1400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1550 0 0 {name=M15 w=120e-6 l=0.13e-6 ng=24 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2620 1520 2 0 {name=l213 sig_type=std_logic lab=xtx}
C {lab_pin.sym} 2580 1550 0 0 {name=l214 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 2620 1580 2 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1550 2 0 {name=l216 sig_type=std_logic lab=vss}
T {grounds the idle cascode node, which the M1 gate still drives through its gate-drain capacitance} 2660 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1700 0 0 {name=M16 w=150e-6 l=0.13e-6 ng=30 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2620 1670 2 0 {name=l217 sig_type=std_logic lab=ctx}
C {lab_pin.sym} 2580 1700 0 0 {name=l218 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 2620 1730 2 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1700 2 0 {name=l220 sig_type=std_logic lab=vss}
T {holds the idle cascode gate at vss, wide enough for a code-0 residual below -40 dB} 2660 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1850 0 0 {name=M17 w=120e-6 l=0.13e-6 ng=24 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2620 1820 2 0 {name=l221 sig_type=std_logic lab=xrx}
C {lab_pin.sym} 2580 1850 0 0 {name=l222 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 2620 1880 2 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1850 2 0 {name=l224 sig_type=std_logic lab=vss}
T {as M15} 2660 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2000 0 0 {name=M18 w=150e-6 l=0.13e-6 ng=30 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2620 1970 2 0 {name=l225 sig_type=std_logic lab=crx}
C {lab_pin.sym} 2580 2000 0 0 {name=l226 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 2620 2030 2 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2000 2 0 {name=l228 sig_type=std_logic lab=vss}
T {as M16} 2660 1960 0 0 0.2 0.2 {}
T {Direction and enable logic, minimum size} 0 2200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2350 0 0 {name=M19 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 20 2320 2 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2350 0 0 {name=l230 sig_type=std_logic lab=tx}
C {lab_pin.sym} 20 2380 2 0 {name=l231 sig_type=std_logic lab=txb}
C {lab_pin.sym} 20 2350 2 0 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=M20 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 2470 2 0 {name=l233 sig_type=std_logic lab=txb}
C {lab_pin.sym} -20 2500 0 0 {name=l234 sig_type=std_logic lab=tx}
C {lab_pin.sym} 20 2530 2 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2500 2 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2350 0 0 {name=M21 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 240 2320 2 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2350 0 0 {name=l238 sig_type=std_logic lab=tx}
C {lab_pin.sym} 240 2380 2 0 {name=l239 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 240 2350 2 0 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2350 0 0 {name=M22 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 460 2320 2 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2350 0 0 {name=l242 sig_type=std_logic lab=en}
C {lab_pin.sym} 460 2380 2 0 {name=l243 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 460 2350 2 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2500 0 0 {name=M23 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 240 2470 2 0 {name=l245 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 200 2500 0 0 {name=l246 sig_type=std_logic lab=tx}
C {lab_pin.sym} 240 2530 2 0 {name=l247 sig_type=std_logic lab=stx}
C {lab_pin.sym} 240 2500 2 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2650 0 0 {name=M24 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 240 2620 2 0 {name=l249 sig_type=std_logic lab=stx}
C {lab_pin.sym} 200 2650 0 0 {name=l250 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 2680 2 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2650 2 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2350 0 0 {name=M25 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 680 2320 2 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 2350 0 0 {name=l254 sig_type=std_logic lab=txb}
C {lab_pin.sym} 680 2380 2 0 {name=l255 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 680 2350 2 0 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2350 0 0 {name=M26 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 900 2320 2 0 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2350 0 0 {name=l258 sig_type=std_logic lab=en}
C {lab_pin.sym} 900 2380 2 0 {name=l259 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 900 2350 2 0 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2500 0 0 {name=M27 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 680 2470 2 0 {name=l261 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 640 2500 0 0 {name=l262 sig_type=std_logic lab=txb}
C {lab_pin.sym} 680 2530 2 0 {name=l263 sig_type=std_logic lab=srx}
C {lab_pin.sym} 680 2500 2 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2650 0 0 {name=M28 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 680 2620 2 0 {name=l265 sig_type=std_logic lab=srx}
C {lab_pin.sym} 640 2650 0 0 {name=l266 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 2680 2 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 2650 2 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2350 0 0 {name=M29 w=4e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 1120 2320 2 0 {name=l269 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1080 2350 0 0 {name=l270 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 1120 2380 2 0 {name=l271 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 1120 2350 2 0 {name=l272 sig_type=std_logic lab=vdd}
T {4 um: charges C5 through R5 in a few ns} 1160 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2500 0 0 {name=M30 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1120 2470 2 0 {name=l273 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 1080 2500 0 0 {name=l274 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 1120 2530 2 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2500 2 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2350 0 0 {name=M31 w=4e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 1340 2320 2 0 {name=l277 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1300 2350 0 0 {name=l278 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 1340 2380 2 0 {name=l279 sig_type=std_logic lab=prx}
C {lab_pin.sym} 1340 2350 2 0 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2500 0 0 {name=M32 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1340 2470 2 0 {name=l281 sig_type=std_logic lab=prx}
C {lab_pin.sym} 1300 2500 0 0 {name=l282 sig_type=std_logic lab=nrx}
C {lab_pin.sym} 1340 2530 2 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2500 2 0 {name=l284 sig_type=std_logic lab=vss}
T {txb = not tx, ntx = not (tx and en), nrx = not (txb and en), ptx = not ntx and prx = not nrx on the filtered vcg} 0 2800 0 0 0.3 0.3 {}
