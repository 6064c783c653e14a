* JH_SHA ANALOG TOP
.subckt jh_sha inp inn outp outn vcm vrefp vrefn clk tm sel_short sel_pos sel_neg vdda vddd vss

* CLOCKS
xclk clk tm sel_short sel_pos sel_neg p1 p1e p1s p2 pt_short pt_pos pt_neg vddd vss jh_clkgen

* SAMPLING
xcore inp inn ap an xp xn p1s vdda vss jh_core
xtest vrefp vrefn ap an pt_short pt_pos pt_neg vdda vss jh_testin

* BOTTOM-PLATE SWITCHES (S2)
* VCMI sits low, so plain NMOS devices keep 0.2 V of overdrive at slow_cold
xs2p xp p1e vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2         ; 300 ohm at slow_cold
xs2n xn p1e vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
xs2x xp p1e xn vss sg13_lv_nmos w=10u l=0.13u ng=2           ; equalises the pair

* FEEDBACK AND RESET SWITCHES (S3, S4, S5)
xs3p outp ap p2 vdda vss jh_bootsw w=40u
xs3n outn an p2 vdda vss jh_bootsw w=40u
xs4 outp outn p1 vdda vss jh_bootsw w=4u
xs5 o1p o1n p1 vdda vss jh_bootsw w=2u                       ; stops the first stage railing on its offset

* AMPLIFIER
* xp faces the inverting input, so Cs closes the loop around each output
xota xn xp outp outn o1p o1n cmc vbl vcm vbp vbpc vbnc vbn vdda vss jh_ota
xcmfb outp outn cmc vcm vbl p1 p2 vdda vss jh_cmfb
xbias vbp vbpc vbnc vbn vcmi vdda vss jh_bias

* WIRE LOADS
* estimated from the floorplan: 0.2 fF/um of routed metal
xwap ap vss cparasitic c=40f
xwan an vss cparasitic c=40f
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwop outp vss cparasitic c=40f
xwon outn vss cparasitic c=40f
xwfp o1p vss cparasitic c=10f
xwfn o1n vss cparasitic c=10f
xwcm cmc vss cparasitic c=10f

* S1 drain to source coupling of the interleaved fingers, until the core is extracted
xwcp inp ap cparasitic c=3f
xwcn inn an cparasitic c=3f
.ends jh_sha
