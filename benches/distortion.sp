* jiahold hold-path distortion, the SFDR record with the amplifier's inner nodes
.include cells/jh_sha.spice
.param vdd=1.2 vddd=1.2
.param peak=0.2228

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
* 16 wake-up samples, then the 64 recorded ones. The CMFB error falls by about
* 0.57 a sample from power-up, so 16 samples leave less than 0.05 mV of it.
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 80)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* 31 cycles in 64 samples, 0.4456 V differential peak (-1 dBFS) unless peak is set
vinp inps 0 sin(0.6 {peak} 9.6875meg)
vinn inns 0 sin(0.6 {-peak} 9.6875meg)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* device parameters need the schematic (signoff sim --schematic)
.save v(outp) v(outn) v(xsha.xp) v(xsha.xn) v(xsha.o1p) v(xsha.o1n)
.save @n.xsha.xota.xamp.xmlp.nsg13_lv_pmos[vds] @n.xsha.xota.xamp.xmlp.nsg13_lv_pmos[vdss] @n.xsha.xota.xamp.xmlp.nsg13_lv_pmos[gm] @n.xsha.xota.xamp.xmlp.nsg13_lv_pmos[gds] @n.xsha.xota.xamp.xmdp.nsg13_lv_nmos[vds] @n.xsha.xota.xamp.xmdp.nsg13_lv_nmos[vdss] @n.xsha.xota.xamp.xmdp.nsg13_lv_nmos[gm] @n.xsha.xota.xamp.xmdp.nsg13_lv_nmos[gds] @n.xsha.xota.xamp.xmpcp.nsg13_lv_pmos[vds] @n.xsha.xota.xamp.xmpcp.nsg13_lv_pmos[vdss] @n.xsha.xota.xamp.xmpcp.nsg13_lv_pmos[gm] @n.xsha.xota.xamp.xmpcp.nsg13_lv_pmos[gds] @n.xsha.xota.xamp.xmncp.nsg13_lv_nmos[vds] @n.xsha.xota.xamp.xmncp.nsg13_lv_nmos[vdss] @n.xsha.xota.xamp.xmncp.nsg13_lv_nmos[gm] @n.xsha.xota.xamp.xmncp.nsg13_lv_nmos[gds] @n.xsha.xota.xamp.xmtp.nsg13_lv_pmos[vds] @n.xsha.xota.xamp.xmtp.nsg13_lv_pmos[vdss] @n.xsha.xota.xamp.xmtp.nsg13_lv_pmos[gm] @n.xsha.xota.xamp.xmtp.nsg13_lv_pmos[gds] @n.xsha.xota.xamp.xmsp.nsg13_lv_nmos[vds] @n.xsha.xota.xamp.xmsp.nsg13_lv_nmos[vdss] @n.xsha.xota.xamp.xmsp.nsg13_lv_nmos[gm] @n.xsha.xota.xamp.xmsp.nsg13_lv_nmos[gds]

.control
tran 1n 4010n uic
let held_diff = v(outp) - v(outn)
let x_diff = v(xsha.xp) - v(xsha.xn)
let o1_diff = v(xsha.o1p) - v(xsha.o1n)

* RECORDS
* output, amplifier input X and first-stage output at every held instant
let held = vector(64)
let x = vector(64)
let o1 = vector(64)
let k = 0
while k < 64
  let instant = 52.1e-9 + 50e-9*(16 + k)
  meas tran sample find held_diff at=$&instant
  let held[k] = sample
  meas tran sample find x_diff at=$&instant
  let x[k] = sample
  meas tran sample find o1_diff at=$&instant
  let o1[k] = sample
  let k = k + 1
end

* SATURATION MARGIN AND INTRINSIC GAIN AT THE HELD INSTANTS
* vds - vdsat and gm/gds of the positive side, worst and best over the record
set devices = ( xmlp pmos xmdp nmos xmpcp pmos xmncp nmos xmtp pmos xmsp nmos )
set device = ( )
foreach word $devices
  set device = ( $device $word )
  if $#device = 2
    set name = $device[1]
    set model = @n.xsha.xota.xamp.{$name}.nsg13_lv_$device[2]
    let margin = vector(64)
    let gain = vector(64)
    let k = 0
    while k < 64
      let instant = 52.1e-9 + 50e-9*(16 + k)
      meas tran vds find {$model}[vds] at=$&instant
      meas tran vdsat find {$model}[vdss] at=$&instant
      meas tran gm find {$model}[gm] at=$&instant
      meas tran gds find {$model}[gds] at=$&instant
      let margin[k] = vds - vdsat
      let gain[k] = gm/gds
      let k = k + 1
    end
    let {$name}_margin_v = vecmin(margin)
    let {$name}_gain_low = vecmin(gain)
    let {$name}_gain_high = vecmax(gain)
    print {$name}_margin_v {$name}_gain_low {$name}_gain_high
    set device = ( )
  end
end

set recorded = $curplot
setplot new
compose index start=0 stop=63 step=1
let held = {$recorded}.held
let x = {$recorded}.x
let o1 = {$recorded}.o1
setscale index
wrdata held.txt held
wrdata x.txt x
wrdata o1.txt o1
.endc
.end
