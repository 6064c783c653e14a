* jiahold output noise, an estimate from .noise
.include cells/jh_sha.spice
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
* 14 samples, a 300 ns track and a 300 ns hold, each copied by one operating point;
* vclk2 adds the stretched track, and its dc value sets the phase of each .op
vclk1 clka 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 14)
vclk2 clks clka dc 0 pwl(0 0 705n 0 705.2n {vddd} 1005n {vddd} 1005.2n 0)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT AT THE COMMON MODE
vin ins 0 dc 0.6 ac 1
rinp ins inp 50
rinn ins inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* SAMPLED QUANTITY
* charge frozen on X when S2 opens, referred to the output: v(A) - (1 + Cx/Cs) v(X);
* the factor is measured in the track operating point before the noise run
esa sa 0 xsha.ap xsha.an 1
esb sb sa xsha.xp xsha.xn -1

* CAPACITANCE PROBES
* an idle copy of jh_core gives 2 Cs at the corner from the current of its X terminals,
* and a differential current into X gives Cs + Cx on each side
xcs_probe cs_in cs_in cs_a cs_a cs_x cs_x 0 vdda 0 jh_core
vcs_in cs_in 0 0.6
vcs_a cs_a 0 dc 0.6 ac 0
vcs_x cs_x 0 0.45
ixp 0 xsha.xp dc 0 ac 0
ixn xsha.xn 0 dc 0 ac 0

* OPERATING-POINT HOLDS
* A holder carries no current through the transient (uic). For each operating point it
* pins its node to the transient's level, or is released through its series resistor.
* The inductor keeps it out of the noise runs, which start at 1 kHz.
.subckt held node
vset set 0 0
rset set choke 1m noisy=0
lhold choke node 1e12
esense sense 0 node 0 1
.ends held
xhold_xp xsha.xp held
xhold_xn xsha.xn held
xhold_cmc xsha.cmc held
xhold_s1p xsha.xcore.xinput_p.xcore.gate held
xhold_s1p_bottom xsha.xcore.xinput_p.xcore.boot_bottom held
xhold_s1n xsha.xcore.xinput_n.xcore.gate held
xhold_s1n_bottom xsha.xcore.xinput_n.xcore.boot_bottom held
xhold_s2p xsha.xs2p.gate held
xhold_s2p_bottom xsha.xs2p.boot_bottom held
xhold_s2n xsha.xs2n.gate held
xhold_s2n_bottom xsha.xs2n.boot_bottom held
xhold_s2x xsha.xs2x.gate held
xhold_s2x_bottom xsha.xs2x.boot_bottom held
xhold_s3p xsha.xs3p.xcore.gate held
xhold_s3p_bottom xsha.xs3p.xcore.boot_bottom held
xhold_s3n xsha.xs3n.xcore.gate held
xhold_s3n_bottom xsha.xs3n.xcore.boot_bottom held
xhold_s4 xsha.xs4.xcore.gate held
xhold_s4_bottom xsha.xs4.xcore.boot_bottom held
xhold_s5 xsha.xs5.xcore.gate held
xhold_s5_bottom xsha.xs5.xcore.boot_bottom held
xhold_refresh_vcm_p xsha.xcmfb.xs1p.xcore.gate held
xhold_refresh_vcm_p_bottom xsha.xcmfb.xs1p.xcore.boot_bottom held
xhold_refresh_vbl_p xsha.xcmfb.xs2p.xcore.gate held
xhold_refresh_vbl_p_bottom xsha.xcmfb.xs2p.xcore.boot_bottom held
xhold_refresh_vcm_n xsha.xcmfb.xs1n.xcore.gate held
xhold_refresh_vcm_n_bottom xsha.xcmfb.xs1n.xcore.boot_bottom held
xhold_refresh_vbl_n xsha.xcmfb.xs2n.xcore.gate held
xhold_refresh_vbl_n_bottom xsha.xcmfb.xs2n.xcore.boot_bottom held
xhold_share_out_p xsha.xcmfb.xs3p.xcore.gate held
xhold_share_out_p_bottom xsha.xcmfb.xs3p.xcore.boot_bottom held
xhold_share_cmc_p xsha.xcmfb.xs4p.gate held
xhold_share_cmc_p_bottom xsha.xcmfb.xs4p.boot_bottom held
xhold_share_out_n xsha.xcmfb.xs3n.xcore.gate held
xhold_share_out_n_bottom xsha.xcmfb.xs3n.xcore.boot_bottom held
xhold_share_cmc_n xsha.xcmfb.xs4n.gate held
xhold_share_cmc_n_bottom xsha.xcmfb.xs4n.boot_bottom held
xhold_p1 xsha.p1 held
xhold_p1e xsha.p1e held
xhold_p1s xsha.p1s held
xhold_p2 xsha.p2 held
xhold_pt_short xsha.pt_short held
xhold_pt_pos xsha.pt_pos held
xhold_pt_neg xsha.pt_neg held
xhold_tm_latch xsha.xclk.xtm_latch.qint held
xhold_short_latch xsha.xclk.xshort_latch.qint held
xhold_pos_latch xsha.xclk.xpos_latch.qint held
xhold_neg_latch xsha.xclk.xneg_latch.qint held
xhold_outp outp held
xhold_outn outn held
xhold_o1p xsha.o1p held
xhold_o1n xsha.o1n held
xhold_ap xsha.ap held
xhold_an xsha.an held
xhold_vcmi xsha.vcmi held
xhold_vbl xsha.vbl held

.control
* HELD NODES
* The clock phases and mode latches are pinned as well, because a plain operating point
* leaves the latches metastable. The bootstrap bottom plates are pinned in both phases,
* because the kit's isolbox diode has a spurious root that pulls a plate to -0.85 V.
* A pinned gate that a phase drives can also pull the operating point elsewhere, so each
* phase releases the holders of its driven gates. The outputs of both stages, the top plates,
* VCMI and vbl are pinned as well: with X pinned, the amplifier is open loop at DC, a gain of
* a thousand away from the pins, and the operating point failed at -40 C. Every holder is an
* inductor, so it is open at every frequency of the noise analysis.
set both = ( outp outn o1p o1n ap an vcmi vbl cmc p1 p1e p1s p2 pt_short pt_pos pt_neg tm_latch short_latch pos_latch neg_latch s1p_bottom s1n_bottom s2p_bottom s2n_bottom s2x_bottom s3p_bottom s3n_bottom s4_bottom s5_bottom refresh_vcm_p_bottom refresh_vbl_p_bottom refresh_vcm_n_bottom refresh_vbl_n_bottom share_out_p_bottom share_cmc_p_bottom share_out_n_bottom share_cmc_n_bottom )
set track_only = ( s1p s1n s2p s2n s2x s4 s5 refresh_vcm_p refresh_vbl_p refresh_vcm_n refresh_vbl_n )
set hold_only = ( xp xn s3p s3n share_out_p share_cmc_p share_out_n share_cmc_n )

save clks
foreach name $both $track_only $hold_only
  save xhold_{$name}.sense
end
tran 1n 1310n uic
delete all

set worst_current_ua = 0
* track is copied at 1000 ns, and hold at 1300 ns
foreach instant 1000n 1300n
  if $instant eq 1000n
    set pinned = ( $both $track_only )
    set released = ( $hold_only )
    set output = v(sb)
  else
    set pinned = ( $both $hold_only )
    set released = ( $track_only )
    set output = v(outp,outn)
  end

  * STEADY STATE OF THE PHASE
  setplot tran1
  meas tran clock_level find v(clks) at=$instant
  alter vclk2 dc = $&clock_level
  foreach name $pinned
    meas tran level find v(xhold_{$name}.sense) at=$instant
    alter v.xhold_{$name}.vset dc = $&level
    alter r.xhold_{$name}.rset r = 1m
  end
  foreach name $released
    alter r.xhold_{$name}.rset r = 1e15
  end

  * HELD OPERATING POINT AGAINST THE TRANSIENT
  op
  foreach name $pinned
    let current_ua = 1e6*abs(i(v.xhold_{$name}.vset))
    if current_ua > $worst_current_ua
      set worst_current_ua = $&current_ua
    end
  end

  * SAMPLED-CHARGE FACTOR
  if $instant eq 1000n
    alter @vin[acmag] = 0
    alter @vcs_a[acmag] = 1
    alter @ixp[acmag] = 1
    alter @ixn[acmag] = 1
    ac lin 1 1meg 1meg
    let cs_pf = 1e12*abs(imag(i(vcs_x)))/(2*pi*1e6)/2
    let cx_pf = 1e12*2*imag(1/v(xsha.xp,xsha.xn))/(2*pi*1e6) - cs_pf
    let sampled_factor = 1 + cx_pf/cs_pf
    print cs_pf cx_pf sampled_factor
    alter esb gain = -$&sampled_factor
    alter @vin[acmag] = 1
    alter @vcs_a[acmag] = 0
    alter @ixp[acmag] = 0
    alter @ixn[acmag] = 0
  end

  * NOISE OF THE PHASE
  * 1 kHz to 100 GHz at every corner, where the density is still falling
  noise $output vin dec 20 1k 100g
  if $instant eq 1000n
    set sampled_uv_rms = $&onoise_total
  else
    set hold_uv_rms = $&onoise_total
  end
end

* FIGURES
* A holder's current is what the circuit needs to sit at the transient's level there, so the
* figures are printed only when no pinned holder carries more than 2 uA
let hold_current_ua = $worst_current_ua
print hold_current_ua
if hold_current_ua < 2
  let sampled_uv_rms = 1e6*$sampled_uv_rms
  let hold_uv_rms = 1e6*$hold_uv_rms
  let noise_uv_rms = sqrt(sampled_uv_rms^2 + hold_uv_rms^2)
  print sampled_uv_rms hold_uv_rms noise_uv_rms
end
.endc
.end
