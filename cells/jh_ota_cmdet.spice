* JH_OTA_CMDET FIRST-STAGE COMMON-MODE DETECTOR
.subckt jh_ota_cmdet o1p o1n ncm vdd vss
* sense devices are 1/50 replicas of the output drivers, so the first-stage
* level settles where the second stage draws its design current
xmep e o1p vss vss sg13_lv_nmos w=1.5u l=0.5u
xmen e o1n vss vss sg13_lv_nmos w=1.5u l=0.5u
xmed e e vdd vdd sg13_lv_pmos w=8u l=0.5u                    ; diode, keeps e near the output level
xmem ncm e vdd vdd sg13_lv_pmos w=8u l=0.5u                  ; mirror 1:1
xmnd ncm ncm vss vss sg13_lv_nmos w=9u l=1u ng=2             ; sinks are 8.9 times this diode
.ends jh_ota_cmdet
