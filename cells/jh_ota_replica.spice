* JH_OTA_REPLICA REPLICA OF ONE OUTPUT BRANCH FOR THE CMFB REFERENCE
* The SC CMFB settles the outputs at VCM + cmc - vbl, so vbl must be the load's gate voltage
* at the drivers' current with its drain at VCM. Two driver fingers and four load fingers
* copy one output branch at 2/15 of its current; jh_ota_servo holds its drain rd at VCM.
.subckt jh_ota_replica o1p o1n rd vbl vdd vss
xmrp rd o1p vss vss sg13_lv_nmos w=5u l=0.5u                 ; one driver finger on each side
xmrn rd o1n vss vss sg13_lv_nmos w=5u l=0.5u
xmrl rd vbl vdd vdd sg13_lv_pmos w=42u l=0.2u ng=4           ; load fingers at the load's density
.ends jh_ota_replica
