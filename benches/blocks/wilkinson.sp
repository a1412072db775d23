* wilkinson block bench

* Drive all three ports with 50 ohm
Xdut sum a b 0 wilkinson
V1 sum 0 dc 0 ac 1 portnum 1 z0 50
V2 a 0 dc 0 ac 0 portnum 2 z0 50
V3 b 0 dc 0 ac 0 portnum 3 z0 50

.control
echo "wilkinson: S-parameters 26 to 30 GHz"
sp lin 41 26e9 30e9

* Take 28 GHz (point 20)
let wilkinson_excess_a_db = -3.0103 - db(S_2_1[20])
let wilkinson_excess_b_db = -3.0103 - db(S_3_1[20])
let wilkinson_excess_db = wilkinson_excess_a_db
if wilkinson_excess_b_db > wilkinson_excess_db
  let wilkinson_excess_db = wilkinson_excess_b_db
end
let wilkinson_s11_db = db(S_1_1[20])
let wilkinson_s22_db = db(S_2_2[20])
let wilkinson_s33_db = db(S_3_3[20])
compose match values 0 0 0
let match[0] = wilkinson_s11_db
let match[1] = wilkinson_s22_db
let match[2] = wilkinson_s33_db
let wilkinson_match_db = vecmax(match)
let wilkinson_isolation_db = db(S_3_2[20])
let wilkinson_phase_split_deg = 180/pi*ph(S_3_1[20]/S_2_1[20])
print wilkinson_excess_a_db wilkinson_excess_b_db wilkinson_excess_db
print wilkinson_s11_db wilkinson_s22_db wilkinson_s33_db wilkinson_match_db wilkinson_isolation_db wilkinson_phase_split_deg

* Sweep the band
let wilkinson_band_excess_db = vecmax(-3.0103 - db(S_2_1))
let wilkinson_band_s11_db = vecmax(db(S_1_1))
let wilkinson_band_s22_db = vecmax(db(S_2_2))
let wilkinson_band_isolation_db = vecmax(db(S_3_2))
print wilkinson_band_excess_db wilkinson_band_s11_db wilkinson_band_s22_db wilkinson_band_isolation_db
.endc

.end
