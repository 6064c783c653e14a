* JH_OTA TWO-STAGE FULLY DIFFERENTIAL AMPLIFIER
.subckt jh_ota inp inn outp outn o1p o1n cmc vbp vbpc vbnc vdd vss

* INPUT PAIR AND TAIL
* pair bulk is tied to the shared source so that the tail keeps headroom at slow_cold
xmtail ts vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12       ; 12 bias units, 270 uA
xm1 f1p inp ts ts sg13_lv_pmos w=80u l=0.25u ng=8            ; gm near 2 mS at gm/Id 15, sigma Vt 0.5 mV
xm2 f1n inn ts ts sg13_lv_pmos w=80u l=0.25u ng=8

* FOLDING BRANCHES
* fold sinks take the tail plus the cascode current, so slewing never starves a branch
xmsp f1p ncm vss vss sg13_lv_nmos w=40u l=1u ng=8            ; 270 uA, area sets most of the input offset
xmsn f1n ncm vss vss sg13_lv_nmos w=40u l=1u ng=8
xmncp o1p vbnc f1p vss sg13_lv_nmos w=30u l=0.5u ng=4        ; cascode, 0.25 V across it
xmncn o1n vbnc f1n vss sg13_lv_nmos w=30u l=0.5u ng=4
xmpcp o1p vbpc dp vdd sg13_lv_pmos w=48u l=0.4u ng=8         ; cascode
xmpcn o1n vbpc dn vdd sg13_lv_pmos w=48u l=0.4u ng=8
xmtp dp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6           ; 6 bias units, 135 uA
xmtn dn vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6

* FIRST-STAGE COMMON MODE
* sense devices are 1/25 replicas of the output drivers, so the first-stage
* level settles where the second stage draws its design current
xmep e o1p vss vss sg13_lv_nmos w=0.8u l=0.5u
xmen e o1n vss vss sg13_lv_nmos w=0.8u l=0.5u
xmed e e vdd vdd sg13_lv_pmos w=4u l=0.5u                    ; diode
xmem ncm e vdd vdd sg13_lv_pmos w=4u l=0.5u                  ; mirror 1:1
xmnd ncm ncm vss vss sg13_lv_nmos w=6u l=1u                  ; sinks are 6.7 times this diode

* OUTPUT STAGE
xmdp outp o1p vss vss sg13_lv_nmos w=20u l=0.5u ng=4         ; 550 uA, gm 3.6 mS, long for gain
xmdn outn o1n vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmlp outp cmc vdd vdd sg13_lv_pmos w=120u l=0.2u ng=12       ; load, 0.2 V drop at 0.85 V out
xmln outn cmc vdd vdd sg13_lv_pmos w=120u l=0.2u ng=12

* MILLER COMPENSATION
xrzp o1p zp vss rsil w=2u l=80u                              ; nulling, about 300 ohm
xrzn o1n zn vss rsil w=2u l=80u
xccp zp outp cap_cmim w=36.5u l=36.5u                        ; 2 pF, sets hold-phase noise
xccn zn outn cap_cmim w=36.5u l=36.5u
.ends jh_ota
