* Channel between two 50 ohm ports

* port 1 common, port 2 antenna
Vcom com 0 dc 0 ac 1 portnum 1 z0 50
Vant ant 0 dc 0 ac 0 portnum 2 z0 50

xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor
