* JH_SHA ANALOG TOP
.include jh_ota.spice

.subckt jh_sha inp inn outp outn vcm vrefp vrefn clk tm sel_short sel_pos sel_neg vdda vddd vss

* CLOCKS
xclk clk tm sel_short sel_pos sel_neg p1 p1e p1s p2 pt_short pt_pos pt_neg vddd vss jh_clkgen

* SAMPLING
xcore inp inn ap an xp xn p1s vdda vss jh_core
xtest vrefp vrefn ap an pt_short pt_pos pt_neg vdda vss jh_testin

* BOTTOM-PLATE SWITCHES (S2)
* S2 carries Cs times the input slope as it opens. A plain device at VCMI's level had
* 0.15 V of overdrive at slow_cold, and its current-dependent resistance made a third harmonic.
* X floats in hold, so every S2 charges its well from VCMI: a follower on X leaks into the
* grounded well and its noise integrates on Cs.
xs2p xp vcmi vcmi vcmi p1e vdda vss jh_bootcore w=10u
xs2n xn vcmi vcmi vcmi p1e vdda vss jh_bootcore w=10u
xs2x xp xn vcmi vcmi p1e vdda vss jh_bootcore w=10u          ; equalises the pair

* FEEDBACK AND RESET SWITCHES (S3, S4, S5)
xs3p outp ap p2 vdda vss jh_bootsw w=40u
xs3n outn an p2 vdda vss jh_bootsw w=40u
xs4 outp outn p1 vdda vss jh_bootsw w=4u
xs5 o1p o1n p1 vdda vss jh_bootsw w=8u                       ; clears the held sample within track at slow_cold

* AMPLIFIER
* xp faces the inverting input, so Cs closes the loop around each output
xota xn xp outp outn o1p o1n cmc vbl vcm vbp vbpc vbnc vbn vdda vss jh_ota
xcmfb outp outn cmc vcm vbl p1 p2 vdda vss jh_cmfb
xbias vbp vbpc vbnc vbn vcmi vdda vss jh_bias

* WIRE LOADS
* routes outside the drawn core, estimated from the floorplan at 0.2 fF/um of routed metal
xwap ap vss cparasitic c=40f
xwan an vss cparasitic c=40f
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwop outp vss cparasitic c=40f
xwon outn vss cparasitic c=40f
xwfp o1p vss cparasitic c=10f
xwfn o1n vss cparasitic c=10f
xwcm cmc vss cparasitic c=10f
.ends jh_sha
