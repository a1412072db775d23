dacs block bench

* Power the cell and its loads
* The loads get their own sources at the same voltage so that the cell current can be read alone.
vdd vdd 0 {vdd}
vload_i load_i 0 {vdd}
vload_q load_q 0 {vdd}

* Feed the reference
iref 0 iref dc 20u

* Drive the codes through 1 kohm
* Each code is a voltage from 0 to 15 that a behavioural source splits into bit levels at the
* supply voltage, as control logic on the same supply would drive them.
vcode_i code_i 0 dc 0
vcode_q code_q 0 dc 0
.func bit(code, k) {floor(floor(code + 0.5) / pow(2, k)) - 2 * floor(floor(code + 0.5) / pow(2, k + 1))}
bcode_i0 drive_i0 0 v = v(vdd) * bit(v(code_i), 0)
bcode_i1 drive_i1 0 v = v(vdd) * bit(v(code_i), 1)
bcode_i2 drive_i2 0 v = v(vdd) * bit(v(code_i), 2)
bcode_i3 drive_i3 0 v = v(vdd) * bit(v(code_i), 3)
bcode_q0 drive_q0 0 v = v(vdd) * bit(v(code_q), 0)
bcode_q1 drive_q1 0 v = v(vdd) * bit(v(code_q), 1)
bcode_q2 drive_q2 0 v = v(vdd) * bit(v(code_q), 2)
bcode_q3 drive_q3 0 v = v(vdd) * bit(v(code_q), 3)
rcode_i0 drive_i0 code_i0 1k
rcode_i1 drive_i1 code_i1 1k
rcode_i2 drive_i2 code_i2 1k
rcode_i3 drive_i3 code_i3 1k
rcode_q0 drive_q0 code_q0 1k
rcode_q1 drive_q1 code_q1 1k
rcode_q2 drive_q2 code_q2 1k
rcode_q3 drive_q3 code_q3 1k

* Load each output with a vga input diode
* These diodes stand in for the PMOS diode of the vga. A 4u/0.5u diode cannot carry 300 uA at
* ss_cold, so this one is sized to put ibias near 0.45 V at full code there.
xload_i ibias_i ibias_i load_i load_i sg13_lv_pmos w=40u l=0.13u ng=8 m=1
xload_q ibias_q ibias_q load_q load_q sg13_lv_pmos w=40u l=0.13u ng=8 m=1

* Load each enable with an inverter input
xen_i_p en_i_out en_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xen_i_n en_i_out en_i 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xen_q_p en_q_out en_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xen_q_n en_q_out en_q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

xdut iref code_i0 code_i1 code_i2 code_i3 code_q0 code_q1 code_q2 code_q3 ibias_i ibias_q en_i en_q vdd 0 dacs

.control
set noaskquit

* Sweep DAC I with DAC Q at code 0
echo "sweeping code_i from 0 to 15 with code_q at 0"
dc vcode_i 0 15 1
let iout = -i(vload_i)
let idd = -i(vdd)
let itotal = -(i(vdd) + i(vload_i) + i(vload_q))
let k = 0
while k < 16
  let a = floor(iout[k] * 1e8 + 0.5) / 100
  let b = floor(v(ibias_i)[k] * 1e4 + 0.5) / 1e4
  let c = floor(v(en_i)[k] * 1e3 + 0.5) / 1e3
  let d = floor(v(en_q)[k] * 1e3 + 0.5) / 1e3
  let e = floor(idd[k] * 1e11 + 0.5) / 100
  let f = floor(itotal[k] * 1e8 + 0.5) / 100
  echo "dac_i code $&k: iout $&a uA, ibias_i $&b V, en_i $&c V, en_q $&d V, idd $&e nA, supply $&f uA"
  let k = k + 1
end
let lsb = (iout[15] - iout[0]) / 15
let dnl_i_lsb = vecmax(abs((iout[1,15] - iout[0,14]) / lsb - 1))
let inl_i_lsb = vecmax(abs((iout - iout[0]) / lsb - vector(16)))
let fs_err_i_pct = 100 * (iout[15] - 300u) / 300u
let idd_i_max = vecmax(idd)
let iout_i = iout
print dnl_i_lsb inl_i_lsb fs_err_i_pct

* Sweep DAC Q with DAC I at code 0
echo "sweeping code_q from 0 to 15 with code_i at 0"
dc vcode_q 0 15 1
let iout = -i(vload_q)
let idd = -i(vdd)
let itotal = -(i(vdd) + i(vload_i) + i(vload_q))
let k = 0
while k < 16
  let a = floor(iout[k] * 1e8 + 0.5) / 100
  let b = floor(v(ibias_q)[k] * 1e4 + 0.5) / 1e4
  let c = floor(v(en_i)[k] * 1e3 + 0.5) / 1e3
  let d = floor(v(en_q)[k] * 1e3 + 0.5) / 1e3
  let e = floor(idd[k] * 1e11 + 0.5) / 100
  let f = floor(itotal[k] * 1e8 + 0.5) / 100
  echo "dac_q code $&k: iout $&a uA, ibias_q $&b V, en_i $&c V, en_q $&d V, idd $&e nA, supply $&f uA"
  let k = k + 1
end
let lsb = (iout[15] - iout[0]) / 15
let dnl_q_lsb = vecmax(abs((iout[1,15] - iout[0,14]) / lsb - 1))
let inl_q_lsb = vecmax(abs((iout - iout[0]) / lsb - vector(16)))
let fs_err_q_pct = 100 * (iout[15] - 300u) / 300u
let idd_q_max = vecmax(idd)
print dnl_q_lsb inl_q_lsb fs_err_q_pct

* Take the worst of both
let dnl_max_lsb = (dnl_q_lsb + dc1.dnl_i_lsb + abs(dnl_q_lsb - dc1.dnl_i_lsb)) / 2
let inl_max_lsb = (inl_q_lsb + dc1.inl_i_lsb + abs(inl_q_lsb - dc1.inl_i_lsb)) / 2
let fs_err_max_pct = (abs(fs_err_q_pct) + abs(dc1.fs_err_i_pct) + abs(abs(fs_err_q_pct) - abs(dc1.fs_err_i_pct))) / 2
let idd_cell_max_na = 1e9 * (idd_q_max + dc1.idd_i_max + abs(idd_q_max - dc1.idd_i_max)) / 2
print dnl_max_lsb inl_max_lsb fs_err_max_pct idd_cell_max_na

* Run both at full code
echo "setting both DACs to code 15"
alter vcode_i dc = 15
alter vcode_q dc = 15
op
let iout_i_full_ua = -1e6 * i(vload_i)
let iout_q_full_ua = -1e6 * i(vload_q)
let crosstalk_lsb = (-i(vload_i) - dc1.iout_i[15]) / 20u
let supply_full_ua = -1e6 * (i(vdd) + i(vload_i) + i(vload_q))
print iout_i_full_ua iout_q_full_ua crosstalk_lsb supply_full_ua

* Step the supply by 30 mV
* Values cross from one operating point to the next as shell variables, since each op opens a new plot.
echo "stepping the supply by 30 mV at code 15"
let vlow = v(vdd) - 15m
let vhigh = v(vdd) + 15m
let vnominal = v(vdd)
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set vnominal = "$&vnominal"
alter vdd dc = $vlow
alter vload_i dc = $vlow
alter vload_q dc = $vlow
op
let ilow = -i(vload_i)
set ilow = "$&ilow"
alter vdd dc = $vhigh
alter vload_i dc = $vhigh
alter vload_q dc = $vhigh
op
let supply_sens_pct_per_v = 100 * (-i(vload_i) - $ilow) / dc1.iout_i[15] / 30m
print supply_sens_pct_per_v
alter vdd dc = $vnominal
alter vload_i dc = $vnominal
alter vload_q dc = $vnominal

* Lower the ibias pin at full code
echo "lowering the load supply of DAC I at code 15"
alter vcode_q dc = 0
dc vload_i 1.4 0.4 -5m
let iout = -i(vload_i)
let vbias = v(ibias_i)
meas dc iout_045 find iout when vbias=0.45
meas dc iout_035 find iout when vbias=0.35
let droop_045_pct = 100 * (1 - iout_045 / dc1.iout_i[15])
let droop_035_pct = 100 * (1 - iout_035 / dc1.iout_i[15])
print droop_045_pct droop_035_pct
.endc
.end
