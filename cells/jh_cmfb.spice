* JH_CMFB SWITCHED-CAPACITOR COMMON-MODE FEEDBACK
.subckt jh_cmfb outp outn cmc vcm vbl p1 p2 vdd vss

* SENSE CAPACITORS
xcsp cmc outp cap_cmim w=15.8u l=15.8u                       ; 375 fF, so the loads' gate-drain capacitance takes a small share
xcsn cmc outn cap_cmim w=15.8u l=15.8u

* REFRESH CAPACITORS
* equal to the sense pair, so a power-up error falls by about half every clock
xcrp bp tp cap_cmim w=15.8u l=15.8u
xcrn bn tn cap_cmim w=15.8u l=15.8u

* REFRESH DURING TRACK
xs1p vcm tp p1 vdd vss jh_bootsw w=1u
xs2p vbl bp p1 vdd vss jh_bootsw w=1u
xs1n vcm tn p1 vdd vss jh_bootsw w=1u
xs2n vbl bn p1 vdd vss jh_bootsw w=1u

* SHARE DURING HOLD
* bp, bn and cmc all float, so the switches onto cmc charge their wells from vbl
xs3p outp tp p2 vdd vss jh_bootsw w=1u
xs4p cmc bp vbl vbl p2 vdd vss jh_bootcore w=1u
xs3n outn tn p2 vdd vss jh_bootsw w=1u
xs4n cmc bn vbl vbl p2 vdd vss jh_bootcore w=1u
.ends jh_cmfb
