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
* Three bursts, each ending in a 200 ns hold that an operating point copies: 14 samples
* from power-up, then 4 at each of the two other levels. The sources are in series, and
* their pulses never overlap.
vclk1 clks clk2 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 14)
vclk2 clk2 clk3 pulse(0 {vddd} 905n 0.2n 0.2n 24.8n 50n 4)
vclk3 clk3 0 pulse(0 {vddd} 1305n 0.2n 0.2n 24.8n 50n 4)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* zero, +0.5 V and -0.5 V differential, each step made in the hold before its burst
vinp inps 0 pwl(0 0.6 885n 0.6 890n 0.85 1285n 0.85 1290n 0.35)
vinn inns 0 pwl(0 0.6 885n 0.6 890n 0.35 1285n 0.35 1290n 0.85)
rinp inps inp 50
rinn inns inn 50

* CORE ONE LEVEL DOWN
* signoff renames the inner nets of a drawn cell placed in the deck itself, so jh_core sits
* inside a wrapper, where its inner nets keep the names that the benches through jh_sha probe
.subckt jh_core_wrap inp inn ap an xp xn en vdd vss
xinner inp inn ap an xp xn en vdd vss jh_core
.ends jh_core_wrap

* AMPLIFIER WITH ITS INNER LOOPS BROKEN
* a copy of jh_ota's wiring with the common-mode detector's output and the replica load's
* gate on nets of their own, so that probes can close the first-stage common-mode loop and
* the servo of the CMFB reference from outside; its four blocks are jh_ota's own
.subckt jh_ota_loop inp inn outp outn o1p o1n cmc vbl vcm vbp vbpc vbnc vbn vdd vss
* break xdet ncm ncmd
* break xrep vbl vblg
xamp inp inn outp outn o1p o1n cmc ncm vbp vbpc vbnc vdd vss jh_ota_amp
xdet o1p o1n ncmd vdd vss jh_ota_cmdet
xrep o1p o1n rd vblg vdd vss jh_ota_replica
xservo rd vbl vcm vbn vdd vss jh_ota_servo
.ends jh_ota_loop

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
* copy xota jh_ota jh_ota_loop
xclk clk tlo tlo tlo tlo p1 p1e p1s p2 pt_short pt_pos pt_neg vddd 0 jh_clkgen
xcore inp inn ap an xp xn p1s vdda 0 jh_core_wrap
xtest vrefp vrefn ap an pt_short pt_pos pt_neg vdda 0 jh_testin
xs2p xp vcmi vcmi vcmi p1e vdda 0 jh_bootcore w=10u
xs2n xn vcmi vcmi vcmi p1e vdda 0 jh_bootcore w=10u
xs2x xp xn vcmi vcmi p1e vdda 0 jh_bootcore w=10u
xs3p outp ap p2 vdda 0 jh_bootsw w=40u
xs3n outn an p2 vdda 0 jh_bootsw w=40u
xs4 outp outn p1 vdda 0 jh_bootsw w=4u
xs5 o1p o1n p1 vdda 0 jh_bootsw w=8u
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
vbrkf xota.ncm xota.ncmd dc 0 ac 0
ibrkf 0 xota.ncm dc 0 ac 0
vbrks xota.vblg vbl dc 0 ac 0
ibrks 0 xota.vblg dc 0 ac 0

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
xhold_s2p_bottom xs2p.boot_bottom held
xhold_s2n_bottom xs2n.boot_bottom held
xhold_s2x_bottom xs2x.boot_bottom held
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
save v(xp) v(xn) v(outp) v(outn) v(vcm) v(o1p) v(o1n) v(vbl) v(cmcf) v(cmco) v(otap) v(otan) v(xota.ncm) v(xota.ncmd) v(xota.vblg)
save i(vbrkp) i(vbrkn) i(vbrkc) i(vbrkf) i(vbrks)
save v(xs3p.xcore.gate) v(xs3n.xcore.gate) v(xcmfb.xs3p.xcore.gate) v(xcmfb.xs4p.gate) v(xcmfb.xs3n.xcore.gate) v(xcmfb.xs4n.gate)
set pinned = ( s1p_bottom s1n_bottom s2p_bottom s2n_bottom s2x_bottom s3p_bottom s3n_bottom s4_bottom s5_bottom refresh_vcm_p_bottom refresh_vbl_p_bottom refresh_vcm_n_bottom refresh_vbl_n_bottom share_out_p_bottom share_cmc_p_bottom share_out_n_bottom share_cmc_n_bottom p1 p1e p1s p2 pt_short pt_pos pt_neg tm_latch short_latch pos_latch neg_latch )
foreach name $pinned
  save xhold_{$name}.sense
end
tran 1n 1690n uic
set transient = $curplot

* HELD POINTS
* name, differential output and the instant that the operating point copies
set points = ( zero 0 880n pos 0.5 1280n neg -0.5 1680n )
set compared = ( outp outn cmcf o1p o1n vbl )

* LOOPS CLOSED AT ZERO OUTPUT
* name, voltage probe, current probe, driving side and driven side of the break
set loops = ( cm vbrkc ibrkc cmcf cmco )
set loops = ( $loops fs_cm vbrkf ibrkf xota.ncmd xota.ncm )
set loops = ( $loops servo vbrks ibrks vbl xota.vblg )

set op_errors = ( )
set dm_margins = ( )
set point = ( )
foreach word $points
  set point = ( $point $word )
  if $#point = 3
    set name = $point[1]
    set instant = $point[3]

    * SWITCHED STEADY STATE
    setplot $transient
    meas tran xp_t find v(xp) at=$instant
    meas tran xn_t find v(xn) at=$instant
    meas tran cmc_t find v(cmcf) at=$instant
    meas tran g1_t find v(xs3p.xcore.gate) at=$instant
    meas tran g2_t find v(xs3n.xcore.gate) at=$instant
    meas tran g3_t find v(xcmfb.xs3p.xcore.gate) at=$instant
    meas tran g4_t find v(xcmfb.xs4p.gate) at=$instant
    meas tran g5_t find v(xcmfb.xs3n.xcore.gate) at=$instant
    meas tran g6_t find v(xcmfb.xs4n.gate) at=$instant
    foreach node $compared
      meas tran {$node}_t find v($node) at=$instant
    end
    let held_{$name}_v = outp_t - outn_t
    print held_{$name}_v

    * OUTPUT COMMON MODE
    * the zero point's steady state against the VCM pin
    strcmp other $name zero
    if $other = 0
      meas tran vcm_t find v(vcm) at=$instant
      let cm_error_mv = 1000*abs((outp_t + outn_t)/2 - vcm_t)
      print cm_error_mv
    end

    * A point gives figures only when the transient ran to its end, the output holds its
    * level and the operating point lies on the transient.
    let complete = 0
    let complete = vecmax(time) ge 1689n
    set complete = "$&complete"
    let usable = 0
    let usable = complete and abs(held_{$name}_v - ($point[2])) lt 0.02
    set usable = "$&usable"

    alter @vhxp[dc] = $&xp_t
    alter @vhxn[dc] = $&xn_t
    alter @vhcm[dc] = $&cmc_t
    alter @vhg1[dc] = $&g1_t
    alter @vhg2[dc] = $&g2_t
    alter @vhg3[dc] = $&g3_t
    alter @vhg4[dc] = $&g4_t
    alter @vhg5[dc] = $&g5_t
    alter @vhg6[dc] = $&g6_t
    foreach node $pinned
      meas tran level find v(xhold_{$node}.sense) at=$instant
      alter v.xhold_{$node}.vset dc = $&level
    end

    * HELD OPERATING POINT
    * the held operating point converges at the cold corners only with KLU
    option klu
    op
    let error = 0
    foreach node $compared
      let node_error = 1e9
      let node_error = 1000*abs(v($node) - {$transient}.{$node}_t)
      if node_error > error
        let error = node_error
      end
    end
    strcmp failed $curplot $transient
    if $failed = 0 or $complete = 0
      let error = 1e9
    end
    let op_error_{$name}_mv = error
    print op_error_{$name}_mv
    set op_errors = ( $op_errors "$&error" )
    if error > 10
      set usable = 0
    end

    * DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
    alter @vbrkp[acmag] = 1
    alter @vbrkn[acmag] = 1
    ac dec 20 10k 10g
    set voltage_run = $curplot
    let dm_tv = -(v(otap) - v(otan))/(v(outp) - v(outn))
    alter @vbrkp[acmag] = 0
    alter @vbrkn[acmag] = 0
    alter @ibrkp[acmag] = 1
    alter @ibrkn[acmag] = 1
    ac dec 20 10k 10g
    alter @ibrkp[acmag] = 0
    alter @ibrkn[acmag] = 0
    let dm_iab = (-i(vbrkp) - i(vbrkn))/2
    let dm_ti = -dm_iab/(dm_iab + 1)
    let dm_t = ({$voltage_run}.dm_tv*dm_ti - 1)/({$voltage_run}.dm_tv + dm_ti + 2)
    let dm_mag = db(dm_t)
    let dm_phase = 180/pi*cph(dm_t)
    let dm_{$name}_ugf_hz = -1
    let dm_{$name}_phase_ugf = 1e9
    meas ac dm_{$name}_dc_gain_db find dm_mag at=10k
    meas ac dm_{$name}_ugf_hz when dm_mag=0
    meas ac dm_{$name}_phase_ugf find dm_phase when dm_mag=0
    let found = 0
    let found = dm_{$name}_dc_gain_db gt 0 and dm_{$name}_ugf_hz gt 0 and dm_{$name}_phase_ugf lt 1e9
    if $usable and found
      let dm_{$name}_phase_margin_deg = 180 + dm_{$name}_phase_ugf
      print dm_{$name}_phase_margin_deg
      let margin = dm_{$name}_phase_margin_deg
      set dm_margins = ( $dm_margins "$&margin" )
    end

    * SINGLE-ENDED LOOPS, VOLTAGE THEN CURRENT INJECTION
    strcmp other $name zero
    if $other = 0
      set entry = ( )
      foreach word $loops
        set entry = ( $entry $word )
        if $#entry = 5
          set loop = $entry[1]
          set voltage_probe = $entry[2]
          set current_probe = $entry[3]
          set driving = $entry[4]
          set driven = $entry[5]
          alter @{$voltage_probe}[acmag] = 1
          ac dec 20 10k 10g
          set voltage_run = $curplot
          let tv = -v($driving)/v($driven)
          alter @{$voltage_probe}[acmag] = 0
          alter @{$current_probe}[acmag] = 1
          ac dec 20 10k 10g
          alter @{$current_probe}[acmag] = 0
          let iab = -i($voltage_probe)
          let ti = -iab/(iab + 1)
          let t = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
          let mag = db(t)
          let phase = 180/pi*cph(t)
          let {$loop}_ugf_hz = -1
          let {$loop}_phase_ugf = 1e9
          meas ac {$loop}_dc_gain_db find mag at=10k
          meas ac {$loop}_ugf_hz when mag=0
          meas ac {$loop}_phase_ugf find phase when mag=0
          let found = 0
          let found = {$loop}_dc_gain_db gt 0 and {$loop}_ugf_hz gt 0 and {$loop}_phase_ugf lt 1e9
          if $usable and found
            let {$loop}_phase_margin_deg = 180 + {$loop}_phase_ugf
            print {$loop}_phase_margin_deg
          end
          set entry = ( )
        end
      end
    end
    set point = ( )
  end
end

* WORST OVER THE HELD POINTS
let op_error_mv = 0
foreach error $op_errors
  if $error > op_error_mv
    let op_error_mv = $error
  end
end
if $#op_errors = 3
  print op_error_mv
end
if $#dm_margins = 3
  let dm_phase_margin_deg = 1e9
  foreach margin $dm_margins
    if $margin < dm_phase_margin_deg
      let dm_phase_margin_deg = $margin
    end
  end
  print dm_phase_margin_deg
end
.endc
.end
