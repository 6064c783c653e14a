.subckt jh_bootcore in out fin fout en vdd vss w=10u

* ENABLE INVERTERS
* enb_delayed releases the bottom plate only after the gate has started to rise, and grabs
* it again only after the gate has fallen. Releasing it earlier lets the gate charge pull
* the bottom plate below vss.
Xenb_n enb en vss vss sg13_lv_nmos w={max(0.5u,w/16)} l=0.13u ; drives Xdischarge and the delay stage
Xenb_p enb en vdd vdd sg13_lv_pmos w={max(1u,w/8)} l=0.13u
Xdelay_n en_delayed enb vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum size into a larger load sets the delay
Xdelay_p en_delayed enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xdelayb_n enb_delayed en_delayed vss vss sg13_lv_nmos w={max(0.6u,w/32)} l=0.13u
Xdelayb_p enb_delayed en_delayed vdd vdd sg13_lv_pmos w={max(1.2u,w/16)} l=0.13u

* BOOTSTRAP CAPACITOR
Xboot boot_top boot_bottom cap_cmim w={sqrt(max(w*12u,25p))} l={sqrt(max(w*12u,25p))} ; 18 fF per um of switch, about 5x the gate-side load

* PRECHARGE
* Xcharge and Xpass need their own n-well tied to boot_top, which rises above vdd while on.
Xcharge vdd gate boot_top boot_top sg13_lv_pmos w={max(0.3u,w/8)} l=0.13u ng={max(1,ceil(w/40u))} ; refills the capacitor within a few ns
Xbottom boot_bottom enb_delayed vss vss sg13_lv_nmos w={max(1u,w/4)} l=0.13u ng={max(1,ceil(w/20u))} ; holds the bottom plate while the gate charges

* GATE DISCHARGE
Xcascode gate vdd cascode vss sg13_lv_nmos w={max(1u,w/4)} l=0.13u ng={max(1,ceil(w/20u))} ; 3x to 4x Xdischarge to keep its drain swing below 1.5 V
Xdischarge cascode enb vss vss sg13_lv_nmos w={max(0.3u,w/16)} l=0.13u

* TOP PLATE TO GATE
Xpass gate pass_gate boot_top boot_top sg13_lv_pmos w={max(0.5u,w/4)} l=0.13u ng={max(1,ceil(w/20u))} ; charges the gate in 100 to 300 ps
Xpass_on pass_gate en boot_bottom boot_bottom sg13_lv_nmos w={max(0.3u,w/16)} l=0.13u
Xpass_hold pass_gate gate boot_bottom boot_bottom sg13_lv_nmos w={max(0.3u,w/32)} l=0.13u ; weak keeper, Xpass_off must win at turn-off
Xpass_off pass_gate en vdd vdd sg13_lv_pmos w={max(0.3u,w/16)} l=0.13u

* GATE CLAMP
* Holds the gate near the bottom plate while the boosted charge is removed, so the top
* plate never sits much more than VDD above the gate during turn-off.
Xclamp gate pass_gate boot_bottom boot_bottom sg13_lv_nmos w={max(0.3u,w/8)} l=0.13u ng={max(1,ceil(w/40u))}

* TERMINALS TO BOTTOM PLATE
* The bottom plate is driven from both sides, so it starts halfway between in and out when
* the switch closes on a large difference. Gate-drain stress at turn-on is then the boosted
* voltage plus half of that difference instead of all of it. The bottom plate and the well
* take their charge from fin and fout at every turn-on, so a switch between two floating
* nodes takes fin and fout from a driven node at the same level.
Xfollow_in boot_bottom gate fin boot_bottom sg13_lv_nmos w={max(0.3u,w/8)} l=0.13u ng={max(1,ceil(w/40u))}
Xfollow_out boot_bottom gate fout boot_bottom sg13_lv_nmos w={max(0.3u,w/8)} l=0.13u ng={max(1,ceil(w/40u))}

* MAIN SWITCH
* The isolated p-well is the bottom plate node, so the body follows the signal while on
* and is held at vss by Xbottom while off.
Xswitch out gate in boot_bottom sg13_lv_nmos w=w l=0.13u ng={max(1,ceil(w/5u))}
Xwell boot_bottom vdd vss isolbox w={4u+sqrt(w*1u)} l={4u+sqrt(w*1u)} ; area estimate for the devices on boot_bottom

.ends jh_bootcore
