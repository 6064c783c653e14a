* jiahold bootstrapped device stress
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
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n)
rclk clks clk 50

* TEST CONTROLS
* Eight samples in normal mode, then two each of SHORT, POS and NEG. Every change
* lands at a clk fall, as the sequencer makes it.
vtm tms 0 pwl(0 0 380n 0 380.2n {vddd})
vshort shorts 0 pwl(0 0 380n 0 380.2n {vddd} 480n {vddd} 480.2n 0)
vpos poss 0 pwl(0 0 480n 0 480.2n {vddd} 580n {vddd} 580.2n 0)
vneg negs 0 pwl(0 0 580n 0 580.2n {vddd})
rtm tms tmd 50
rshort shorts shortd 50
rpos poss posd 50
rneg negs negd 50
xbtm tm tmd vddd 0 sg13g2_buf_1
xbshort sel_short shortd vddd 0 sg13g2_buf_1
xbpos sel_pos posd vddd 0 sg13g2_buf_1
xbneg sel_neg negd vddd 0 sg13g2_buf_1

* INPUT
* full scale with the sign flipped every sample, so S3 closes on the widest
* plate-to-output difference at every hold
vinp inps 0 pulse(0.35 0.85 35n 1n 1n 49n 100n)
vinn inns 0 pulse(0.85 0.35 35n 1n 1n 49n 100n)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tm sel_short sel_pos sel_neg vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
* BOOSTED SWITCHES
* Group, core instance, then the nets on its in, fin, out, fout and en pins. The jh_bootsw
* wrappers tie fin to in and fout to out.
set switches = ( s1 xsha.xcore.xinput_p.xcore inp inp xsha.ap xsha.ap xsha.p1s )
set switches = ( $switches s1 xsha.xcore.xinput_n.xcore inn inn xsha.an xsha.an xsha.p1s )
set switches = ( $switches s2 xsha.xs2p xsha.xp xsha.vcmi xsha.vcmi xsha.vcmi xsha.p1e )
set switches = ( $switches s2 xsha.xs2n xsha.xn xsha.vcmi xsha.vcmi xsha.vcmi xsha.p1e )
set switches = ( $switches s2 xsha.xs2x xsha.xp xsha.vcmi xsha.xn xsha.vcmi xsha.p1e )
set switches = ( $switches s3 xsha.xs3p.xcore outp outp xsha.ap xsha.ap xsha.p2 )
set switches = ( $switches s3 xsha.xs3n.xcore outn outn xsha.an xsha.an xsha.p2 )
set switches = ( $switches s4 xsha.xs4.xcore outp outp outn outn xsha.p1 )
set switches = ( $switches s5 xsha.xs5.xcore xsha.o1p xsha.o1p xsha.o1n xsha.o1n xsha.p1 )
set switches = ( $switches cmfb xsha.xcmfb.xs1p.xcore vcm vcm xsha.xcmfb.tp xsha.xcmfb.tp xsha.p1 )
set switches = ( $switches cmfb xsha.xcmfb.xs2p.xcore xsha.vbl xsha.vbl xsha.xcmfb.bp xsha.xcmfb.bp xsha.p1 )
set switches = ( $switches cmfb xsha.xcmfb.xs1n.xcore vcm vcm xsha.xcmfb.tn xsha.xcmfb.tn xsha.p1 )
set switches = ( $switches cmfb xsha.xcmfb.xs2n.xcore xsha.vbl xsha.vbl xsha.xcmfb.bn xsha.xcmfb.bn xsha.p1 )
set switches = ( $switches cmfb xsha.xcmfb.xs3p.xcore outp outp xsha.xcmfb.tp xsha.xcmfb.tp xsha.p2 )
set switches = ( $switches cmfb xsha.xcmfb.xs4p xsha.cmc xsha.vbl xsha.xcmfb.bp xsha.vbl xsha.p2 )
set switches = ( $switches cmfb xsha.xcmfb.xs3n.xcore outn outn xsha.xcmfb.tn xsha.xcmfb.tn xsha.p2 )
set switches = ( $switches cmfb xsha.xcmfb.xs4n xsha.cmc xsha.vbl xsha.xcmfb.bn xsha.vbl xsha.p2 )
set switches = ( $switches taps xsha.xtest.xshort_p.xcore xsha.xtest.tap_mid xsha.xtest.tap_mid xsha.ap xsha.ap xsha.pt_short )
set switches = ( $switches taps xsha.xtest.xshort_n.xcore xsha.xtest.tap_mid xsha.xtest.tap_mid xsha.an xsha.an xsha.pt_short )
set switches = ( $switches taps xsha.xtest.xpos_p.xcore xsha.xtest.tap_high xsha.xtest.tap_high xsha.ap xsha.ap xsha.pt_pos )
set switches = ( $switches taps xsha.xtest.xpos_n.xcore xsha.xtest.tap_low xsha.xtest.tap_low xsha.an xsha.an xsha.pt_pos )
set switches = ( $switches taps xsha.xtest.xneg_p.xcore xsha.xtest.tap_low xsha.xtest.tap_low xsha.ap xsha.ap xsha.pt_neg )
set switches = ( $switches taps xsha.xtest.xneg_n.xcore xsha.xtest.tap_high xsha.xtest.tap_high xsha.an xsha.an xsha.pt_neg )
set groups = ( s1 s2 s3 s4 s5 cmfb taps )

* DEVICES OF JH_BOOTCORE
* Name, drain, gate, source and body as in the cell. The enable inverters and their delay
* stage switch between the rails and are left out.
set devices = ( xcharge vdd gate boot_top boot_top )
set devices = ( $devices xbottom boot_bottom enb_delayed vss vss )
set devices = ( $devices xcascode gate vdd cascode vss )
set devices = ( $devices xdischarge cascode enb vss vss )
set devices = ( $devices xpass gate pass_gate boot_top boot_top )
set devices = ( $devices xpass_on pass_gate en boot_bottom boot_bottom )
set devices = ( $devices xpass_hold pass_gate gate boot_bottom boot_bottom )
set devices = ( $devices xpass_off pass_gate en vdd vdd )
set devices = ( $devices xclamp gate pass_gate boot_bottom boot_bottom )
set devices = ( $devices xfollow_in boot_bottom gate fin boot_bottom )
set devices = ( $devices xfollow_out boot_bottom gate fout boot_bottom )
set devices = ( $devices xswitch out gate in boot_bottom )

* TRANSIENT
* 20 ps steps resolve the edges of the bootstrap drivers
set inner_nodes = ( gate boot_top boot_bottom enb enb_delayed cascode pass_gate )
set switch = ( )
foreach word $switches
  set switch = ( $switch $word )
  if $#switch = 7
    set core = $switch[2]
    foreach node $inner_nodes
      save {$core}.{$node}
    end
    foreach node $switch[3-7]
      save $node
    end
    set switch = ( )
  end
end
save vdda vddd xsha.pt_short xsha.pt_pos xsha.pt_neg xsha.p1s
tran 20p 680n 0 20p uic

* TEST SELECTIONS
* Each selection must reach its tap phase alone, with S1 open, or the taps are not
* stressed as in test mode.
let failures = 0
let half = vecmax(v(vddd))/2
set windows = ( xsha.pt_short 405n 480n xsha.pt_pos 505n 580n xsha.pt_neg 605n 680n )
set phases = ( xsha.pt_short xsha.pt_pos xsha.pt_neg xsha.p1s )
set window = ( )
foreach word $windows
  set window = ( $window $word )
  if $#window = 3
    foreach phase $phases
      let high = -1
      meas tran high max v($phase) from=$window[2] to=$window[3]
      strcmp other $phase $window[1]
      let wrong = 1
      let wrong = high lt 0 or ($other eq 0 and high lt half) or ($other ne 0 and high gt half)
      if wrong
        echo stress: $phase wrong between $window[2] and $window[3]
        let failures = failures + 1
      end
    end
    set window = ( )
  end
end

* WORST TERMINAL VOLTAGES
* Lists are read a row at a time. Each distinct node pair is measured once, from the fifth
* sample to the end, and marked for every figure and group that it bounds. A pair with a
* node inside a switch can only repeat within that switch, so each switch searches its
* own pairs and the few that join two outer nets.
set figures = ( gs gd ds gb )
let most = 4 * ($#switches / 7) * ($#devices / 5)
let peaks = vector(most) * 0
foreach figure $figures
  let {$figure}_member = vector(most) * 0
  foreach group $groups
    let {$group}_{$figure}_member = vector(most) * 0
  end
end
set outer_keys = ( )
set outer_indices = ( )
let count = 0
set switch = ( )
foreach word $switches
  set switch = ( $switch $word )
  if $#switch = 7
    set group = $switch[1]
    set core = $switch[2]
    set roles = ( in fin out fout en vdd vss )
    set nodes = ( $switch[3] $switch[4] $switch[5] $switch[6] $switch[7] vdda 0 )
    set keys = ( $outer_keys )
    set indices = ( $outer_indices )
    set device = ( )
    foreach word $devices
      set device = ( $device $word )
      if $#device = 5
        set terminals = ( )
        set kinds = ( )
        foreach role $device[2-5]
          set node = {$core}.{$role}
          set kind = inner
          let r = 1
          foreach known $roles
            strcmp other $role $known
            if $other = 0
              set node = $nodes[$&r]
              set kind = outer
            end
            let r = r + 1
          end
          set terminals = ( $terminals $node )
          set kinds = ( $kinds $kind )
        end
        set drain_end = ( $terminals[1] $kinds[1] )
        set gate_end = ( $terminals[2] $kinds[2] )
        set source_end = ( $terminals[3] $kinds[3] )
        set body_end = ( $terminals[4] $kinds[4] )
        set ends = ( gs $gate_end $source_end gd $gate_end $drain_end ds $drain_end $source_end gb $gate_end $body_end )
        set row = ( )
        foreach word $ends
          set row = ( $row $word )
          if $#row = 5
            set figure = $row[1]
            set first = $row[2]
            set second = $row[4]
            let found = -1
            let k = 1
            foreach key $keys
              strcmp forward $key {$first}:{$second}
              strcmp backward $key {$second}:{$first}
              if $forward = 0 or $backward = 0
                let found = $indices[$&k]
              end
              let k = k + 1
            end
            if found < 0
              let found = count
              set keys = ( $keys {$first}:{$second} )
              set indices = ( $indices $&count )
              strcmp inner_first $row[3] inner
              strcmp inner_second $row[5] inner
              if $inner_first ne 0 and $inner_second ne 0
                set outer_keys = ( $outer_keys {$first}:{$second} )
                set outer_indices = ( $outer_indices $&count )
              end
              let stress = 0 * time
              strcmp grounded $first 0
              if $grounded ne 0
                let stress = stress + v($first)
              end
              strcmp grounded $second 0
              if $grounded ne 0
                let stress = stress - v($second)
              end
              let stress = abs(stress)
              let worst = -1
              meas tran worst max stress from=200n to=680n
              if worst < 0
                echo stress: no peak found between $first and $second
                let failures = failures + 1
              end
              let peaks[found] = worst
              let count = count + 1
            end
            let {$figure}_member[found] = 1
            let {$group}_{$figure}_member[found] = 1
            set row = ( )
          end
        end
        set device = ( )
      end
    end
    set switch = ( )
  end
end
echo stress: $&count distinct node pairs measured
if failures = 0
  foreach figure $figures
    let boot_{$figure}_v = vecmax(peaks * {$figure}_member)
    foreach group $groups
      let {$group}_{$figure}_v = vecmax(peaks * {$group}_{$figure}_member)
    end
  end
  print boot_gs_v boot_gd_v boot_ds_v boot_gb_v
  foreach group $groups
    print {$group}_gs_v {$group}_gd_v {$group}_ds_v {$group}_gb_v
  end
end
.endc
.end
