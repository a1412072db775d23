* hybrid block bench

* Drive all four ports with 50 ohm
Xdut in thru cpl iso 0 hybrid
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 thru 0 dc 0 ac 0 portnum 2 z0 50
V3 cpl 0 dc 0 ac 0 portnum 3 z0 50
V4 iso 0 dc 0 ac 0 portnum 4 z0 50

.control
echo "hybrid: S-parameters 26 to 30 GHz"
sp lin 41 26e9 30e9

* Take 28 GHz (point 20)
let thru_db = db(S_2_1[20])
let cpl_db = db(S_3_1[20])
let hybrid_thru_excess_db = -3.0103 - thru_db
let hybrid_cpl_excess_db = -3.0103 - cpl_db
let hybrid_balance_db = abs(thru_db - cpl_db)
let hybrid_quadrature_deg = 180/pi*ph(S_3_1[20]/S_2_1[20])
let hybrid_s11_db = db(S_1_1[20])
let hybrid_s22_db = db(S_2_2[20])
let hybrid_s33_db = db(S_3_3[20])
let hybrid_s44_db = db(S_4_4[20])
let hybrid_isolation_db = db(S_4_1[20])
compose match values 0 0 0 0
let match[0] = hybrid_s11_db
let match[1] = hybrid_s22_db
let match[2] = hybrid_s33_db
let match[3] = hybrid_s44_db
let hybrid_match_db = vecmax(match)
print hybrid_thru_excess_db hybrid_cpl_excess_db hybrid_balance_db hybrid_quadrature_deg
print hybrid_s11_db hybrid_s22_db hybrid_s33_db hybrid_s44_db hybrid_match_db hybrid_isolation_db

* Sweep the band
let band_balance = abs(db(S_2_1) - db(S_3_1))
let band_quadrature = abs(180/pi*ph(S_3_1/S_2_1) - 90)
let band_match = db(S_1_1)
let band_isolation = db(S_4_1)
let hybrid_band_balance_db = vecmax(band_balance)
let hybrid_band_quadrature_error_deg = vecmax(band_quadrature)
let hybrid_band_s11_db = vecmax(band_match)
let hybrid_band_isolation_db = vecmax(band_isolation)
print hybrid_band_balance_db hybrid_band_quadrature_error_deg hybrid_band_s11_db hybrid_band_isolation_db
.endc

.end
