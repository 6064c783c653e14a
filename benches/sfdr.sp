* jiahold sfdr, 64-point coherent record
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
* 16 wake-up samples, then the 64 recorded ones. The CMFB error falls by about
* 0.57 a sample from power-up, so 16 samples leave less than 0.05 mV of it.
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 80)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* 31 cycles in 64 samples, 0.4456 V differential peak (-1 dBFS)
vinp inps 0 sin(0.6 0.2228 9.6875meg)
vinn inns 0 sin(0.6 -0.2228 9.6875meg)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)

.control
tran 1n 4010n uic
let held_diff = v(outp) - v(outn)

* RECORD
* hold k starts at 30.1 ns + 50 ns k, and the next stage samples 22 ns later
let held = vector(64)
let common = vector(64)
let k = 0
while k < 64
  let instant = 52.1e-9 + 50e-9*(16 + k)
  meas tran sample find held_diff at=$&instant
  meas tran outp_held find v(outp) at=$&instant
  meas tran outn_held find v(outn) at=$&instant
  let held[k] = sample
  let common[k] = (outp_held + outn_held)/2
  let k = k + 1
end

* COMMON MODE OVER THE RECORD
let cm_first_v = common[0]
let cm_drift_mv = (vecmax(common) - vecmin(common))*1000
print cm_first_v cm_drift_mv

set recorded = $curplot
setplot new
compose index start=0 stop=63 step=1
let held = {$recorded}.held
setscale index
wrdata held.txt held
.endc
.end
