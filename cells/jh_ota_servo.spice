* JH_OTA_SERVO SERVO OF THE CMFB REFERENCE
* drives vbl, the replica load's gate, until the replica's drain rd sits at VCM
.subckt jh_ota_servo rd vbl vcm vbn vdd vss
xmst rs vbn vss vss sg13_lv_nmos w=1u l=1u                   ; quarter unit keeps the servo slow
xmsr sm rd rs vss sg13_lv_nmos w=2u l=4u                   ; long pair, low gain-bandwidth
xmsv vbl vcm rs vss sg13_lv_nmos w=2u l=4u
xmsd sm sm vdd vdd sg13_lv_pmos w=2u l=1u
xmsm vbl sm vdd vdd sg13_lv_pmos w=2u l=1u
xcbl vbl vss cap_cmim w=36.5u l=36.5u                        ; 2 pF, dominant pole of the servo
.ends jh_ota_servo
