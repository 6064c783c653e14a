.subckt jh_core inp inn ap an xp xn en vdd vss

* INPUT SWITCHES
Xinput_p inp ap en vdd vss jh_bootsw w=40u ; 30 ohm at slow_hot, flat within 3 % over the swing
Xinput_n inn an en vdd vss jh_bootsw w=40u

* SAMPLING CAPACITORS
* Sixteen separate 125 fF units per side, so each unit draws its own mismatch and
* the array can be placed common-centroid inside a dummy ring.
Xcap_p1 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p2 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p3 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p4 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p5 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p6 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p7 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p8 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p9 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p10 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p11 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p12 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p13 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p14 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p15 xp ap cap_cmim w=9.08u l=9.08u
Xcap_p16 xp ap cap_cmim w=9.08u l=9.08u

Xcap_n1 xn an cap_cmim w=9.08u l=9.08u
Xcap_n2 xn an cap_cmim w=9.08u l=9.08u
Xcap_n3 xn an cap_cmim w=9.08u l=9.08u
Xcap_n4 xn an cap_cmim w=9.08u l=9.08u
Xcap_n5 xn an cap_cmim w=9.08u l=9.08u
Xcap_n6 xn an cap_cmim w=9.08u l=9.08u
Xcap_n7 xn an cap_cmim w=9.08u l=9.08u
Xcap_n8 xn an cap_cmim w=9.08u l=9.08u
Xcap_n9 xn an cap_cmim w=9.08u l=9.08u
Xcap_n10 xn an cap_cmim w=9.08u l=9.08u
Xcap_n11 xn an cap_cmim w=9.08u l=9.08u
Xcap_n12 xn an cap_cmim w=9.08u l=9.08u
Xcap_n13 xn an cap_cmim w=9.08u l=9.08u
Xcap_n14 xn an cap_cmim w=9.08u l=9.08u
Xcap_n15 xn an cap_cmim w=9.08u l=9.08u
Xcap_n16 xn an cap_cmim w=9.08u l=9.08u

.ends jh_core
