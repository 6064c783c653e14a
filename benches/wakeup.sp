* jiahold wake-up of the output common mode from power-up
.include cells/jh_sha.spice
.param vdd=1.2 vddd=1.2

* SUPPLIES AND REFERENCES
* the supplies rise in 4 ns from the zero state, before the first clock edge
vdda vdda 0 dc {vdd} pwl(0 0 4n {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 4n {vddd})
vcm vcms 0 0.6
rcm vcms vcm 100
vrefp vrefps 0 0.85
rrefp vrefps vrefp 10
vrefn vrefns 0 0.35
rrefn vrefns vrefn 10

* CLOCK
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 28)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* zero differential, so the held common mode carries no signal
vinp inps 0 0.6
vinn inns 0 0.6
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)

.control
tran 1n 1410n uic

* COMMON MODE AT EVERY HELD INSTANT
* hold k starts at 30.1 ns + 50 ns k, and the next stage samples 22 ns later
let common = vector(28)
let k = 0
while k < 28
  let instant = 52.1e-9 + 50e-9*k
  meas tran outp_held find v(outp) at=$&instant
  meas tran outn_held find v(outn) at=$&instant
  let common[k] = (outp_held + outn_held)/2
  let k = k + 1
end

* SETTLED LEVEL
* The mean of the last four holds is the settled level, once they span less than 25 uV, half
* the band below. They wander by about 10 uV at reltol 1e-3 once settled. The wake-up count
* is the number of samples after which every held common mode stays within 0.05 mV of it.
let settled = mean(common[24,27])
let tail_span_mv = (vecmax(common[24,27]) - vecmin(common[24,27]))*1000
let start_error_mv = (common[2] - settled)*1000
print settled tail_span_mv start_error_mv
if tail_span_mv lt 0.025
  let wake_samples = 0
  let k = 0
  while k < 24
    if abs(common[k] - settled) ge 0.05e-3
      let wake_samples = k + 1
    end
    let k = k + 1
  end
  let wake_us = wake_samples*0.05
  print wake_samples wake_us
else
  echo "the common mode has not settled by hold 24, no wake-up figure"
end
.endc
.end
