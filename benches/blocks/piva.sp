* piva block bench

.include spice/piva.spice

* Supply and static sign levels through 1 kohm
Vdd vdd 0 {vdd}
Vlow inv_low_src 0 0
Vhigh inv_high_src 0 {vdd}
Rlow inv_low_src inv_low 1k
Rhigh inv_high_src inv_high 1k

* One copy in each sign state, 50 ohm on every port
Xpass in_pass out_pass inv_low vdd 0 piva
Xinvert in_inv out_inv inv_high vdd 0 piva
V1 in_pass 0 dc 0 ac 1 portnum 1 z0 50
V2 out_pass 0 dc 0 ac 0 portnum 2 z0 50
V3 in_inv 0 dc 0 ac 0 portnum 3 z0 50
V4 out_inv 0 dc 0 ac 0 portnum 4 z0 50

.control
echo "piva: S-parameters 26 to 30 GHz, inv low on ports 1-2, inv high on ports 3-4"
sp lin 41 26e9 30e9

* Take 28 GHz (point 20)
let piva_loss_pass_db = -db(S_2_1[20])
let piva_loss_inv_db = -db(S_4_3[20])
let piva_loss_db = piva_loss_pass_db
if piva_loss_inv_db > piva_loss_db
  let piva_loss_db = piva_loss_inv_db
end
let piva_step_deg = 180 + 180/pi*ph(-S_4_3[20]/S_2_1[20])
let piva_step_mag_db = abs(db(S_4_3[20]) - db(S_2_1[20]))
print piva_loss_pass_db piva_loss_inv_db piva_loss_db piva_step_deg piva_step_mag_db

* Check match in both states
let piva_s11_pass_db = db(S_1_1[20])
let piva_s22_pass_db = db(S_2_2[20])
let piva_s11_inv_db = db(S_3_3[20])
let piva_s22_inv_db = db(S_4_4[20])
compose match values 0 0 0 0
let match[0] = piva_s11_pass_db
let match[1] = piva_s22_pass_db
let match[2] = piva_s11_inv_db
let match[3] = piva_s22_inv_db
let piva_match_db = vecmax(match)
print piva_s11_pass_db piva_s22_pass_db piva_s11_inv_db piva_s22_inv_db piva_match_db

* Compare the two directions
let recip_pass_db = abs(db(S_2_1[20]) - db(S_1_2[20]))
let recip_inv_db = abs(db(S_4_3[20]) - db(S_3_4[20]))
let recip_pass_deg = abs(180/pi*ph(S_1_2[20]/S_2_1[20]))
let recip_inv_deg = abs(180/pi*ph(S_3_4[20]/S_4_3[20]))
let piva_reciprocity_db = recip_pass_db
if recip_inv_db > piva_reciprocity_db
  let piva_reciprocity_db = recip_inv_db
end
let piva_reciprocity_deg = recip_pass_deg
if recip_inv_deg > piva_reciprocity_deg
  let piva_reciprocity_deg = recip_inv_deg
end
let piva_reverse_step_deg = 180 + 180/pi*ph(-S_3_4[20]/S_1_2[20])
print piva_reciprocity_db piva_reciprocity_deg piva_reverse_step_deg

* Sweep the band
let band_step = abs(180/pi*ph(-S_4_3/S_2_1))
let band_mag = abs(db(S_4_3) - db(S_2_1))
let piva_band_step_error_deg = vecmax(band_step)
let piva_band_step_mag_db = vecmax(band_mag)
let piva_band_loss_db = vecmax(-db(S_2_1))
if vecmax(-db(S_4_3)) > piva_band_loss_db
  let piva_band_loss_db = vecmax(-db(S_4_3))
end
print piva_band_step_error_deg piva_band_step_mag_db piva_band_loss_db
.endc

.end
