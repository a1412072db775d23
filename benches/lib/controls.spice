* Channel control drive

.csparam vdd_level = {vdd}

* reference current from the bench
Iref 0 iref dc 20u

* static CMOS levels through 1 kohm
Vtx tx_drive 0 dc 0
Rtx tx_drive tx 1k
Vinv_i inv_i_drive 0 dc 0
Rinv_i inv_i_drive inv_i 1k
Vinv_q inv_q_drive 0 dc 0
Rinv_q inv_q_drive inv_q 1k
Vci0 ci0_drive 0 dc 0
Rci0 ci0_drive ci0 1k
Vci1 ci1_drive 0 dc 0
Rci1 ci1_drive ci1 1k
Vci2 ci2_drive 0 dc 0
Rci2 ci2_drive ci2 1k
Vci3 ci3_drive 0 dc 0
Rci3 ci3_drive ci3 1k
Vcq0 cq0_drive 0 dc 0
Rcq0 cq0_drive cq0 1k
Vcq1 cq1_drive 0 dc 0
Rcq1 cq1_drive cq1 1k
Vcq2 cq2_drive 0 dc 0
Rcq2 cq2_drive cq2 1k
Vcq3 cq3_drive 0 dc 0
Rcq3 cq3_drive cq3 1k
