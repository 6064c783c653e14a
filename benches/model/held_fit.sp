* jiahold model fit, held samples of the whole SHA at pseudo-random levels and slopes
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
* 12 wake-up samples, then 52 fitted ones
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 64)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* vinp and vinn from benches/model/held_input.tcl, written into the run folder by the
* model bench
.include held_input.spice
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn) v(inps) v(inns)

.control
* The 0.25 ns step keeps this deck within the record's run time. Against 0.1 ns it added
* about 3 uV rms of error to the held values and moved the model's third harmonic by 0.2 dB.
tran 0.25n 3210n 0 0.25n uic
let held_diff = v(outp) - v(outn)
let source_diff = v(inps) - v(inns)

* SAMPLES
* The source is still across each clk rise (5.1 ns + 50 ns k) and linear through each
* sampling instant (30.3 ns + 50 ns k), so its levels and slope there are exact. The
* output is read 20, 22 and 24 ns into hold.
let start_level = vector(64)
let level = vector(64)
let slope = vector(64)
let held_20 = vector(64)
let held_22 = vector(64)
let held_24 = vector(64)
let k = 0
while k < 64
  let instant = 30.3e-9 + 50e-9*k
  let reading = instant - 25.2e-9
  meas tran sample find source_diff at=$&reading
  let start_level[k] = sample
  meas tran sample find source_diff at=$&instant
  let level[k] = sample
  let reading = instant - 1e-9
  meas tran sample_before find source_diff at=$&reading
  let reading = instant + 1e-9
  meas tran sample_after find source_diff at=$&reading
  let slope[k] = (sample_after - sample_before)/2e-9
  let reading = instant + 19.8e-9
  meas tran sample find held_diff at=$&reading
  let held_20[k] = sample
  let reading = instant + 21.8e-9
  meas tran sample find held_diff at=$&reading
  let held_22[k] = sample
  let reading = instant + 23.8e-9
  meas tran sample find held_diff at=$&reading
  let held_24[k] = sample
  let k = k + 1
end

* HOLD WAVEFORMS
wrdata settle.txt held_diff

set recorded = $curplot
setplot new
compose index start=0 stop=63 step=1
let start_level = {$recorded}.start_level
let level = {$recorded}.level
let slope = {$recorded}.slope
let held_20 = {$recorded}.held_20
let held_22 = {$recorded}.held_22
let held_24 = {$recorded}.held_24
setscale index
set wr_singlescale
wrdata held_fit.txt start_level level slope held_20 held_22 held_24
.endc
.end
