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
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* full scale with the sign flipped every sample, so S3 closes on the widest
* plate-to-output difference at every hold
vinp inps 0 pulse(0.35 0.85 35n 1n 1n 49n 100n)
vinn inns 0 pulse(0.85 0.35 35n 1n 1n 49n 100n)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
* BOOSTED SWITCHES
* core instance, input, output and enable of S1 and S3
set switches = ( xsha.xcore.xinput_p.xcore inp xsha.ap xsha.p1s )
set switches = ( $switches xsha.xcore.xinput_n.xcore inn xsha.an xsha.p1s )
set switches = ( $switches xsha.xs3p.xcore outp xsha.ap xsha.p2 )
set switches = ( $switches xsha.xs3n.xcore outn xsha.an xsha.p2 )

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

* DISTINCT NODE PAIRS
* Lists are read a row at a time. A pair that several devices or switches share is kept
* once, and marked for every figure that it bounds.
set figures = ( gs gd ds gb )
let most = 4 * ($#switches / 4) * ($#devices / 5)
foreach figure $figures
  let {$figure}_member = vector(most) * 0
end
set keys = ( )
set pairs = ( )
set switch = ( )
foreach word $switches
  set switch = ( $switch $word )
  if $#switch = 4
    set core = $switch[1]
    set roles = ( in fin out fout en vdd vss )
    set nodes = ( $switch[2] $switch[2] $switch[3] $switch[3] $switch[4] vdda 0 )
    set device = ( )
    foreach word $devices
      set device = ( $device $word )
      if $#device = 5
        set terminals = ( )
        foreach role $device[2-5]
          set node = {$core}.{$role}
          let r = 1
          foreach known $roles
            strcmp other $role $known
            if $other = 0
              set node = $nodes[$&r]
            end
            let r = r + 1
          end
          set terminals = ( $terminals $node )
        end
        set drain = $terminals[1]
        set gate = $terminals[2]
        set source = $terminals[3]
        set body = $terminals[4]
        set ends = ( gs $gate $source gd $gate $drain ds $drain $source gb $gate $body )
        set row = ( )
        foreach word $ends
          set row = ( $row $word )
          if $#row = 3
            set figure = $row[1]
            set first = $row[2]
            set second = $row[3]
            let found = -1
            let k = 0
            foreach key $keys
              strcmp forward $key {$first}:{$second}
              strcmp backward $key {$second}:{$first}
              if $forward = 0 or $backward = 0
                let found = k
              end
              let k = k + 1
            end
            if found < 0
              let found = k
              set keys = ( $keys {$first}:{$second} )
              set pairs = ( $pairs $first $second )
            end
            let {$figure}_member[found] = 1
            set row = ( )
          end
        end
        set device = ( )
      end
    end
    set switch = ( )
  end
end

* TRANSIENT
* 20 ps steps resolve the edges of the bootstrap drivers
foreach node $pairs
  strcmp grounded $node 0
  if $grounded ne 0
    save $node
  end
end
tran 20p 400n 0 20p uic

* WORST TERMINAL VOLTAGES
* each distinct pair once, over the last four samples
let peaks = vector(most) * 0
let failures = 0
let k = 0
set pair = ( )
foreach node $pairs
  set pair = ( $pair $node )
  if $#pair = 2
    let stress = 0 * time
    strcmp grounded $pair[1] 0
    if $grounded ne 0
      let stress = stress + v($pair[1])
    end
    strcmp grounded $pair[2] 0
    if $grounded ne 0
      let stress = stress - v($pair[2])
    end
    let stress = abs(stress)
    let worst = -1
    meas tran worst max stress from=200n to=400n
    if worst < 0
      echo stress: no peak found between $pair in the window
      let failures = failures + 1
    end
    let peaks[k] = worst
    let k = k + 1
    set pair = ( )
  end
end
echo stress: $&k distinct node pairs measured
foreach figure $figures
  let boot_{$figure}_v = vecmax(peaks * {$figure}_member)
end
if failures = 0
  print boot_gs_v boot_gd_v boot_ds_v boot_gb_v
end
.endc
.end
