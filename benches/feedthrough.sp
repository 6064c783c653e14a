* jiahold test-mode feedthrough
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
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 44)
rclk clks clk 50

* TEST CONTROLS
* SHORT up to hold 24, POS up to hold 34, NEG after, each change at a clk fall
vtm tms 0 {vddd}
vshort shorts 0 pwl(0 {vddd} 1230n {vddd} 1230.2n 0)
vpos poss 0 pwl(0 0 1230n 0 1230.2n {vddd} 1730n {vddd} 1730.2n 0)
vneg negs 0 pwl(0 0 1730n 0 1730.2n {vddd})
xbtm tm tms vddd 0 sg13g2_buf_1
xbshort sel_short shorts vddd 0 sg13g2_buf_1
xbpos sel_pos poss vddd 0 sg13g2_buf_1
xbneg sel_neg negs vddd 0 sg13g2_buf_1

* INPUT
* full-scale tone on the pads, 0.5 V differential peak
vinp inps 0 sin(0.6 0.25 9.6875meg)
vinn inns 0 sin(0.6 -0.25 9.6875meg)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tm sel_short sel_pos sel_neg vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)

.control
tran 1n 2210n uic
let held_diff = v(outp) - v(outn)

* RECORDS
* 16 wake-up samples, then 8 samples in each state, the two samples after a change left out.
* The fit at the known tone needs no more: against 16 samples a state, the first 8 of each
* record moved the figure by 0.02 dB at most over the four corners.
let short = vector(8)
let pos = vector(8)
let neg = vector(8)
let common = vector(24)
let k = 0
while k < 24
  let state = floor(k/8)
  let instant = 52.1e-9 + 50e-9*(16 + 10*state + k - 8*state)
  meas tran sample find held_diff at=$&instant
  meas tran outp_held find v(outp) at=$&instant
  meas tran outn_held find v(outn) at=$&instant
  let common[k] = (outp_held + outn_held)/2
  if state = 0
    let short[k] = sample
  end
  if state = 1
    let pos[k - 8] = sample
  end
  if state = 2
    let neg[k - 16] = sample
  end
  let k = k + 1
end
let cm_first_v = common[0]
let cm_drift_mv = (vecmax(common) - vecmin(common))*1000
let short_level_mv = 1000*mean(short)
let pos_level_mv = 1000*mean(pos)
let neg_level_mv = 1000*mean(neg)
print cm_first_v cm_drift_mv short_level_mv pos_level_mv neg_level_mv

set recorded = $curplot
setplot new
compose index start=0 stop=7 step=1
let short = {$recorded}.short
let pos = {$recorded}.pos
let neg = {$recorded}.neg
setscale index
wrdata short.txt short
wrdata pos.txt pos
wrdata neg.txt neg
.endc
.end
