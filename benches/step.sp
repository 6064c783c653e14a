* jiahold offset, settling and gain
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
* 21 samples, then the clock stays low so that sample 20 is held for 150 ns
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 21)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* zero up to sample 12, -0.5 V differential for samples 13 to 15,
* +0.5 V from sample 16 on; every change falls in a hold phase
vinp inps 0 pwl(0 0.6 635n 0.6 636n 0.35 785n 0.35 786n 0.85)
vinn inns 0 pwl(0 0.6 635n 0.6 636n 0.85 785n 0.85 786n 0.35)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)
.control
tran 1n 1200n uic
let held_diff = v(outp) - v(outn)

* HELD VALUES
* hold k starts at 30.1 ns + 50 ns k, and the next stage samples 22 ns later
meas tran zero find held_diff at=652.1n
meas tran before find held_diff at=802.1n
meas tran first find held_diff at=852.1n
meas tran last find held_diff at=1052.1n
meas tran stretched find held_diff at=1180n

* COMMON MODE OVER THE RECORD
* 12 wake-up samples leave about 0.2 mV of the CMFB's start-up error at sample 12, the first
* recorded one. The offset deck, which runs 30 times for the mismatch rows, starts the same
* way, so both take four fewer than the other decks.
let common = vector(9)
let k = 0
while k < 9
  let instant = 52.1e-9 + 50e-9*(12 + k)
  meas tran outp_held find v(outp) at=$&instant
  meas tran outn_held find v(outn) at=$&instant
  let common[k] = (outp_held + outn_held)/2
  let k = k + 1
end
let cm_first_v = common[0]
let cm_drift_mv = (vecmax(common) - vecmin(common))*1000

* FIGURES
* the reference for settling is sample 20, held for 150 ns after four samples of the same input
let offset_mv = abs(zero)*1000
let settling_error_mv = abs(first - stretched)*1000
let gain_error_pct = abs((last - before)/1.0 - 1)*100
print cm_first_v cm_drift_mv offset_mv settling_error_mv gain_error_pct
.endc
.end
