* loop copy case, the wiring of jh_sha with the loop bench's breaks

* JH_SHA WIRING WITH LOOP BREAKS
* Each break below gives the instance, its net in jh_sha and its net here.
* break xota outp otap
* break xota outn otan
* break xota cmc cmco
* break xcmfb cmc cmcf
* break xwcm cmc cmcf
xclk clk tlo tlo tlo tlo p1 p1e p1s p2 pt_short pt_pos pt_neg vddd 0 jh_clkgen
xcore inp inn ap an xp xn p1s vdda 0 jh_core
xtest vrefp vrefn ap an pt_short pt_pos pt_neg vdda 0 jh_testin
xs2p xp p1e vcmi 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs2n xn p1e vcmi 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs2x xp p1e xn 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs3p outp ap p2 vdda 0 jh_bootsw w=40u
xs3n outn an p2 vdda 0 jh_bootsw w=20u
xs4 outp outn p1 vdda 0 jh_bootsw w=4u
xs5 o1p o1n p1 vdda 0 jh_bootsw w=2u
xota xn xp otap otan o1p o1n cmco vbl vcm vbp vbpc vbnc vbn vdda 0 jh_ota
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
