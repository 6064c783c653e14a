* JH_BIAS CONSTANT-GM BIAS, CASCODE BIASES AND VCMI
.subckt jh_bias vbp vbpc vbnc vbn vcmi vdd vss

* CONSTANT-GM CORE
* the unit current is 22 uA at typical, and every PMOS source in the amplifier is a multiple of xmpd
xmpd vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u               ; bias unit
xmpm vbn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u
xmn1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u                  ; diode
xmn2 vbp vbn rs vss sg13_lv_nmos w=16u l=1u ng=4             ; K = 4
xrb rs vss vss rsil w=0.5u l=350u b=0                        ; 4.9 kohm, sets gm of xmn1 to 1/Rb

* START-UP
* st sits high only while the core carries no current, at any supply ramp rate
xmsa st vss vdd vdd sg13_lv_pmos w=0.15u l=10u               ; weak pull-up, about 1 uA
xmsb st vbn vss vss sg13_lv_nmos w=2u l=1u                   ; outruns xmsa once biased
xmsk vbp st vss vss sg13_lv_nmos w=1u l=0.5u                 ; kick

* NMOS CASCODE BIAS
xmp1 vbnc vbp vdd vdd sg13_lv_pmos w=10u l=0.5u
xmnc vbnc vbnc vss vss sg13_lv_nmos w=1.6u l=2u              ; weak diode, 0.64 V at typical, leaves the NMOS cascodes room at 1.08 V

* PMOS CASCODE BIAS
xmn3 vbpc vbn vss vss sg13_lv_nmos w=4u l=1u
xmpc vbpc vbpc vdd vdd sg13_lv_pmos w=3.6u l=1u              ; weak diode, 0.45 V at typical

* INPUT COMMON MODE
* replica of one input device at its current density, below a drop that keeps the tail saturated
xrcm vdd sr vss rsil w=0.5u l=400u b=0                        ; 5.6 kohm, 0.25 V at 44 uA
xmpr vcmi vcmi sr sr sg13_lv_pmos w=27u l=0.25u ng=3         ; input device at 44 uA
xmn5 vcmi vbn vss vss sg13_lv_nmos w=8u l=1u ng=2            ; two units

* DECOUPLING
xcbp vdd vbp cap_cmim w=20u l=20u
xcbn vbn vss cap_cmim w=20u l=20u
xcnc vbnc vss cap_cmim w=20u l=20u
xcpc vdd vbpc cap_cmim w=20u l=20u
xccm vcmi vss cap_cmim w=50u l=50u                           ; absorbs the S2 charge every track
.ends jh_bias
