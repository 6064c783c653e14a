* loop copy case, the wiring of jh_sha with the amplifier's inner loops broken in a copy

* AMPLIFIER COPY
.subckt jh_ota_loop inn inp outp outn o1p o1n cmc vbl vcm vbp vbpc vbnc vbn vdd vss
* break xmsp ncm ncmg
* break xmsn ncm ncmg
* break xmrl vbl vblg
xmtail ts vbp vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24
xm1 f1p inp ts ts sg13_lv_pmos w=160u l=0.25u ng=16
xm2 f1n inn ts ts sg13_lv_pmos w=160u l=0.25u ng=16
xmsp f1p ncmg vss vss sg13_lv_nmos w=80u l=1u ng=16
xmsn f1n ncmg vss vss sg13_lv_nmos w=80u l=1u ng=16
xmncp o1p vbnc f1p vss sg13_lv_nmos w=60u l=0.5u ng=8
xmncn o1n vbnc f1n vss sg13_lv_nmos w=60u l=0.5u ng=8
xmpcp o1p vbpc dp vdd sg13_lv_pmos w=96u l=0.4u ng=16
xmpcn o1n vbpc dn vdd sg13_lv_pmos w=96u l=0.4u ng=16
xmtp dp vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12
xmtn dn vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12
xmep e o1p vss vss sg13_lv_nmos w=1.5u l=0.5u
xmen e o1n vss vss sg13_lv_nmos w=1.5u l=0.5u
xmed e e vdd vdd sg13_lv_pmos w=8u l=0.5u
xmem ncm e vdd vdd sg13_lv_pmos w=8u l=0.5u
xmnd ncm ncm vss vss sg13_lv_nmos w=9u l=1u ng=2
xmdp outp o1p vss vss sg13_lv_nmos w=75u l=0.5u ng=15
xmdn outn o1n vss vss sg13_lv_nmos w=75u l=0.5u ng=15
xmlp outp cmc vdd vdd sg13_lv_pmos w=315u l=0.2u ng=30
xmln outn cmc vdd vdd sg13_lv_pmos w=315u l=0.2u ng=30
xclp outp vss cap_cmim w=42.4u l=42.4u
xcln outn vss cap_cmim w=42.4u l=42.4u
xrzp o1p zp vss rsil w=2u l=36u
xrzn o1n zn vss rsil w=2u l=36u
xccp zp outp cap_cmim w=51.6u l=51.6u
xccn zn outn cap_cmim w=51.6u l=51.6u
xmrp rd o1p vss vss sg13_lv_nmos w=5u l=0.5u
xmrn rd o1n vss vss sg13_lv_nmos w=5u l=0.5u
xmrl rd vblg vdd vdd sg13_lv_pmos w=42u l=0.2u ng=4
xmst rs vbn vss vss sg13_lv_nmos w=1u l=1u
xmsr sm rd rs vss sg13_lv_nmos w=2u l=4u
xmsv vbl vcm rs vss sg13_lv_nmos w=2u l=4u
xmsd sm sm vdd vdd sg13_lv_pmos w=2u l=1u
xmsm vbl sm vdd vdd sg13_lv_pmos w=2u l=1u
xcbl vbl vss cap_cmim w=36.5u l=36.5u
.ends jh_ota_loop

* JH_SHA WIRING WITH LOOP BREAKS
* Each break below gives the instance, its net in jh_sha and its net here.
* break xota outp otap
* break xota outn otan
* break xota cmc cmco
* break xcmfb cmc cmcf
* break xwcm cmc cmcf
* copy xota jh_ota jh_ota_loop
xclk clk tlo tlo tlo tlo p1 p1e p1s p2 pt_short pt_pos pt_neg vddd 0 jh_clkgen
xcore inp inn ap an xp xn p1s vdda 0 jh_core
xtest vrefp vrefn ap an pt_short pt_pos pt_neg vdda 0 jh_testin
xs2p xp p1e vcmi 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs2n xn p1e vcmi 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs2x xp p1e xn 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs3p outp ap p2 vdda 0 jh_bootsw w=40u
xs3n outn an p2 vdda 0 jh_bootsw w=40u
xs4 outp outn p1 vdda 0 jh_bootsw w=4u
xs5 o1p o1n p1 vdda 0 jh_bootsw w=2u
xota xn xp otap otan o1p o1n cmco vbl vcm vbp vbpc vbnc vbn vdda 0 jh_ota_loop
xcmfb outp outn cmcf vcm vbl p1 p2 vdda 0 jh_cmfb
xbias vbp vbpc vbnc vbn vcmi vdda 0 jh_bias
xwap ap 0 cparasitic c=40f
xwan an 0 cparasitic c=40f
xwxp xp 0 cparasitic c=20f
xwxn xn 0 cparasitic c=20f
xwop outp 0 cparasitic c=40f
xwon outn 0 cparasitic c=40f
xwfp o1p 0 cparasitic c=10f
xwfn o1n 0 cparasitic c=10f
xwcm cmcf 0 cparasitic c=10f
xwcp inp ap cparasitic c=3f
xwcn inn an cparasitic c=3f

* NEXT STAGE
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
tran 1n 10n
.endc
.end
