* Reflective phase inverter

* Hybrid with identical switched loads on thru and cpl, output at iso
.subckt piva in out inv vdd vss
Xhybrid in thru cpl out vss hybrid
Xload_thru thru inv vdd vss refl_load
Xload_cpl cpl inv vdd vss refl_load
.ends piva
