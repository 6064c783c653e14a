* jiahold loop gain in the hold configuration
.param vdd=1.2 vddd=1.2

* SUPPLIES AND REFERENCES
vdda vdda 0 dc {vdd} pwl(0 0 4n {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 4n {vddd})
vcm vcms 0 0.6
rcm vcms vcm 100
vrefp vrefps 0 0.85
rrefp vrefps vrefp 10
vrefn vrefns 0 0.35
rrefn vrefns vrefn 10

* CLOCK
* 14 samples, then a 200 ns hold that the operating point copies
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 14)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT AT THE COMMON MODE
vin ins 0 0.6
rinp ins inp 50
rinn ins inn 50

* CORE ONE LEVEL DOWN
* signoff renames the inner nets of a drawn cell placed in the deck itself, so jh_core sits
* inside a wrapper, where its inner nets keep the names that the benches through jh_sha probe
.subckt jh_core_wrap inp inn ap an xp xn en vdd vss
xinner inp inn ap an xp xn en vdd vss jh_core
.ends jh_core_wrap

* JH_SHA WIRING WITH LOOP BREAKS
* a copy of jh_sha, so that probes can sit in series with the amplifier
* outputs and the CMFB node; every instance and size is the same
* Each break below gives the instance, its net in jh_sha and its net here.
* break xota outp otap
* break xota outn otan
* break xota cmc cmco
* break xcmfb cmc cmcf
* break xwcm cmc cmcf
* wrap xcore jh_core jh_core_wrap
xclk clk tlo tlo tlo tlo p1 p1e p1s p2 pt_short pt_pos pt_neg vddd 0 jh_clkgen
xcore inp inn ap an xp xn p1s vdda 0 jh_core_wrap
xtest vrefp vrefn ap an pt_short pt_pos pt_neg vdda 0 jh_testin
xs2p xp p1e vcmi 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs2n xn p1e vcmi 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs2x xp p1e xn 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs3p outp ap p2 vdda 0 jh_bootsw w=40u
xs3n outn an p2 vdda 0 jh_bootsw w=40u
xs4 outp outn p1 vdda 0 jh_bootsw w=4u
xs5 o1p o1n p1 vdda 0 jh_bootsw w=2u
xota xn xp otap otan o1p o1n cmco vbp vbpc vbnc vdda 0 jh_ota
xcmfb outp outn cmcf vcm vbl p1 p2 vdda 0 jh_cmfb
xbias vbp vbpc vbnc vbl vcmi vdda 0 jh_bias
xwap ap 0 cparasitic c=40f
xwan an 0 cparasitic c=40f
xwxp xp 0 cparasitic c=20f
xwxn xn 0 cparasitic c=20f
xwop outp 0 cparasitic c=40f
xwon outn 0 cparasitic c=40f
xwfp o1p 0 cparasitic c=10f
xwfn o1n 0 cparasitic c=10f
xwcm cmcf 0 cparasitic c=10f

* NEXT STAGE
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* PROBES
* b = a + v at each break; current probes inject into the b side
vbrkp outp otap dc 0 ac 0
vbrkn otan outn dc 0 ac 0
ibrkp 0 outp dc 0 ac 0
ibrkn outn 0 dc 0 ac 0
vbrkc cmco cmcf dc 0 ac 0
ibrkc 0 cmco dc 0 ac 0

* OPERATING-POINT HOLDS
* inductors are open through the transient (uic, no initial current) and
* short for the operating point, which they pin to the transient's values
vhxp hxp 0 0
lhxp hxp xp 1e12
vhxn hxn 0 0
lhxn hxn xn 1e12
vhcm hcm 0 0
lhcm hcm cmcf 1e12
vhg1 hg1 0 0
lhg1 hg1 xs3p.xcore.gate 1e12
vhg2 hg2 0 0
lhg2 hg2 xs3n.xcore.gate 1e12
vhg3 hg3 0 0
lhg3 hg3 xcmfb.xs3p.xcore.gate 1e12
vhg4 hg4 0 0
lhg4 hg4 xcmfb.xs4p.gate 1e12
vhg5 hg5 0 0
lhg5 hg5 xcmfb.xs3n.xcore.gate 1e12
vhg6 hg6 0 0
lhg6 hg6 xcmfb.xs4n.gate 1e12

* The clock phases, the mode latches and the bootstrap bottom plates are pinned too. A plain
* operating point leaves the latches metastable, and the kit's isolbox diode has a spurious
* root that pulls a bottom plate to -0.85 V.
.subckt held node
vset set 0 0
lhold set node 1e12
esense sense 0 node 0 1
.ends held
xhold_s1p_bottom xcore.xinner.xinput_p.xcore.boot_bottom held
xhold_s1n_bottom xcore.xinner.xinput_n.xcore.boot_bottom held
xhold_s3p_bottom xs3p.xcore.boot_bottom held
xhold_s3n_bottom xs3n.xcore.boot_bottom held
xhold_s4_bottom xs4.xcore.boot_bottom held
xhold_s5_bottom xs5.xcore.boot_bottom held
xhold_refresh_vcm_p_bottom xcmfb.xs1p.xcore.boot_bottom held
xhold_refresh_vbl_p_bottom xcmfb.xs2p.xcore.boot_bottom held
xhold_refresh_vcm_n_bottom xcmfb.xs1n.xcore.boot_bottom held
xhold_refresh_vbl_n_bottom xcmfb.xs2n.xcore.boot_bottom held
xhold_share_out_p_bottom xcmfb.xs3p.xcore.boot_bottom held
xhold_share_cmc_p_bottom xcmfb.xs4p.boot_bottom held
xhold_share_out_n_bottom xcmfb.xs3n.xcore.boot_bottom held
xhold_share_cmc_n_bottom xcmfb.xs4n.boot_bottom held
xhold_p1 p1 held
xhold_p1e p1e held
xhold_p1s p1s held
xhold_p2 p2 held
xhold_pt_short pt_short held
xhold_pt_pos pt_pos held
xhold_pt_neg pt_neg held
xhold_tm_latch xclk.xtm_latch.qint held
xhold_short_latch xclk.xshort_latch.qint held
xhold_pos_latch xclk.xpos_latch.qint held
xhold_neg_latch xclk.xneg_latch.qint held

.control
save v(xp) v(xn) v(outp) v(outn) v(cmcf) v(cmco) v(otap) v(otan) i(vbrkp) i(vbrkn) i(vbrkc) v(xs3p.xcore.gate) v(xs3n.xcore.gate) v(xcmfb.xs3p.xcore.gate) v(xcmfb.xs4p.gate) v(xcmfb.xs3n.xcore.gate) v(xcmfb.xs4n.gate)
set pinned = ( s1p_bottom s1n_bottom s3p_bottom s3n_bottom s4_bottom s5_bottom refresh_vcm_p_bottom refresh_vbl_p_bottom refresh_vcm_n_bottom refresh_vbl_n_bottom share_out_p_bottom share_cmc_p_bottom share_out_n_bottom share_cmc_n_bottom p1 p1e p1s p2 pt_short pt_pos pt_neg tm_latch short_latch pos_latch neg_latch )
foreach name $pinned
  save xhold_{$name}.sense
end
tran 1n 890n uic

* SWITCHED STEADY STATE
meas tran xp_t find v(xp) at=880n
meas tran xn_t find v(xn) at=880n
meas tran outp_t find v(outp) at=880n
meas tran outn_t find v(outn) at=880n
meas tran cmc_t find v(cmcf) at=880n
meas tran g1_t find v(xs3p.xcore.gate) at=880n
meas tran g2_t find v(xs3n.xcore.gate) at=880n
meas tran g3_t find v(xcmfb.xs3p.xcore.gate) at=880n
meas tran g4_t find v(xcmfb.xs4p.gate) at=880n
meas tran g5_t find v(xcmfb.xs3n.xcore.gate) at=880n
meas tran g6_t find v(xcmfb.xs4n.gate) at=880n

alter @vhxp[dc] = $&xp_t
alter @vhxn[dc] = $&xn_t
alter @vhcm[dc] = $&cmc_t
alter @vhg1[dc] = $&g1_t
alter @vhg2[dc] = $&g2_t
alter @vhg3[dc] = $&g3_t
alter @vhg4[dc] = $&g4_t
alter @vhg5[dc] = $&g5_t
alter @vhg6[dc] = $&g6_t
foreach name $pinned
  meas tran level find v(xhold_{$name}.sense) at=880n
  alter v.xhold_{$name}.vset dc = $&level
end

* HELD OPERATING POINT
* the held operating point converges at the cold corners only with KLU
option klu
op
let outp_op = v(outp)
let outn_op = v(outn)
let cmc_op = v(cmcf)
let xp_op = v(xp)
let xn_op = v(xn)
print xp_op xn_op outp_op outn_op cmc_op
let op_error_mv = 1000*abs(outp_op - tran1.outp_t)
if 1000*abs(outn_op - tran1.outn_t) > op_error_mv
  let op_error_mv = 1000*abs(outn_op - tran1.outn_t)
end
if 1000*abs(cmc_op - tran1.cmc_t) > op_error_mv
  let op_error_mv = 1000*abs(cmc_op - tran1.cmc_t)
end
print op_error_mv

* DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
ac dec 20 10k 10g
let dm_tv = -(v(otap) - v(otan))/(v(outp) - v(outn))
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
ac dec 20 10k 10g
let dm_iab = (-i(vbrkp) - i(vbrkn))/2
let dm_ti = -dm_iab/(dm_iab + 1)
let dm_t = (ac1.dm_tv*dm_ti - 1)/(ac1.dm_tv + dm_ti + 2)
let dm_mag = db(dm_t)
let dm_phase = 180/pi*cph(dm_t)
meas ac dm_dc_gain_db find dm_mag at=10k
meas ac dm_ugf_hz when dm_mag=0
meas ac dm_phase_ugf find dm_phase when dm_mag=0
let dm_phase_margin_deg = 180 + dm_phase_ugf
print dm_phase_margin_deg
alter @ibrkp[acmag] = 0
alter @ibrkn[acmag] = 0

* COMMON-MODE LOOP, VOLTAGE THEN CURRENT INJECTION
alter @vbrkc[acmag] = 1
ac dec 20 10k 10g
let cm_tv = -v(cmcf)/v(cmco)
alter @vbrkc[acmag] = 0
alter @ibrkc[acmag] = 1
ac dec 20 10k 10g
let cm_iab = -i(vbrkc)
let cm_ti = -cm_iab/(cm_iab + 1)
let cm_t = (ac3.cm_tv*cm_ti - 1)/(ac3.cm_tv + cm_ti + 2)
let cm_mag = db(cm_t)
let cm_phase = 180/pi*cph(cm_t)
meas ac cm_dc_gain_db find cm_mag at=10k
meas ac cm_ugf_hz when cm_mag=0
meas ac cm_phase_ugf find cm_phase when cm_mag=0
let cm_phase_margin_deg = 180 + cm_phase_ugf
print cm_phase_margin_deg
.endc
.end
