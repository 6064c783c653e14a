* JH_OTA_AMP FOLDED-CASCODE FIRST STAGE AND MILLER-COMPENSATED SECOND STAGE
.subckt jh_ota_amp inp inn outp outn o1p o1n cmc ncm vbp vbpc vbnc vdd vss

* INPUT PAIR AND TAIL
* pair bulk is tied to the shared source so that the tail keeps headroom at slow_cold
xmtail ts vbp vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24       ; 24 bias units, 540 uA
xm1 f1p inp ts ts sg13_lv_pmos w=160u l=0.25u ng=16          ; gm near 3.3 mS, with Cc sets the loop bandwidth
xm2 f1n inn ts ts sg13_lv_pmos w=160u l=0.25u ng=16

* FOLDING BRANCHES
* fold sinks take the tail plus the cascode current, so slewing never starves a branch
xmsp f1p ncm vss vss sg13_lv_nmos w=80u l=1u ng=16           ; 540 uA, area sets most of the input offset
xmsn f1n ncm vss vss sg13_lv_nmos w=80u l=1u ng=16
xmncp o1p vbnc f1p vss sg13_lv_nmos w=60u l=0.5u ng=8        ; cascode
xmncn o1n vbnc f1n vss sg13_lv_nmos w=60u l=0.5u ng=8
xmpcp o1p vbpc dp vdd sg13_lv_pmos w=96u l=0.4u ng=16        ; cascode
xmpcn o1n vbpc dn vdd sg13_lv_pmos w=96u l=0.4u ng=16
xmtp dp vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12         ; 12 bias units, 270 uA
xmtn dn vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12

* OUTPUT STAGE
xmdp outp o1p vss vss sg13_lv_nmos w=75u l=0.5u ng=15        ; 1.5 mA, long for gain, wide for swing at 1.08 V
xmdn outn o1n vss vss sg13_lv_nmos w=75u l=0.5u ng=15
xmlp outp cmc vdd vdd sg13_lv_pmos w=315u l=0.2u ng=30       ; load, 0.2 V drop at 0.85 V out
xmln outn cmc vdd vdd sg13_lv_pmos w=315u l=0.2u ng=30
xclp outp vss cap_cmim w=42.4u l=42.4u                       ; 2.7 pF, sets the second stage's noise
xcln outn vss cap_cmim w=42.4u l=42.4u

* MILLER COMPENSATION
xrzp o1p zp vss rsil w=2u l=36u                              ; nulling, about 1/gm2
xrzn o1n zn vss rsil w=2u l=36u
xccp zp outp cap_cmim w=51.6u l=51.6u                        ; 4 pF, sets the first stage's noise
xccn zn outn cap_cmim w=51.6u l=51.6u
.ends jh_ota_amp
