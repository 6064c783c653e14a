* jiahold test mode through the sequencer
.include cells/jiahold.spice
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
* 52 samples, the last one the final NEG sample, then the clock stays low
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 52)
rclk clks clk 50

* TESTER CONTROLS
* The synchroniser resets high and takes only a rise of TEST_EN after reset as a request, so
* TEST_EN is raised at 70 ns, after the clk rise at 55 ns has seen it low. The sequencer then
* switches to SHORT at the clk fall at 180 ns, so holds 4 to 19 are SHORT, 20 to 35 POS and
* 36 to 51 NEG, and TEST_DONE rises at the clk fall at 2580 ns.
vrst rsts 0 pwl(0 0 15n 0 15.2n {vddd})
ven ens 0 pwl(0 0 70n 0 70.2n {vddd})
xbrst rst_n rsts vddd 0 sg13g2_buf_1
xben test_en ens vddd 0 sg13g2_buf_1

* INPUT
* full-scale tone on the pads, 0.5 V differential peak
vinp inps 0 sin(0.6 0.25 9.6875meg)
vinn inns 0 sin(0.6 -0.25 9.6875meg)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xjiahold inp inn outp outn vcm vrefp vrefn clk rst_n test_en test_done vdda vddd 0 jiahold
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u
xbdone done_seen test_done vddd 0 sg13g2_buf_1

.save v(outp) v(outn) v(vddd) v(test_done) v(vrefp) v(vrefn)
.save v(xjiahold.tm) v(xjiahold.sel_short) v(xjiahold.sel_pos) v(xjiahold.sel_neg)

.control
tran 1n 2610n uic
let held_diff = v(outp) - v(outn)
let half = vecmax(v(vddd))/2

* HELD LEVELS
* The tone on the pads leaks into every held level and turns by almost half a period from one
* sample to the next, so the mean of the last four samples of a step cancels about 95% of it.
* hold k starts at 30.1 ns + 50 ns k, and the next stage samples 22 ns later
let last_hold = vector(3)
let last_hold[0] = 19
let last_hold[1] = 35
let last_hold[2] = 51
let level = vector(3)
let common = vector(3)
let step = 0
while step < 3
  let level[step] = 0
  let common[step] = 0
  let k = last_hold[step] - 3
  while k le last_hold[step]
    let instant = 52.1e-9 + 50e-9*k
    meas tran sample find held_diff at=$&instant
    meas tran outp_held find v(outp) at=$&instant
    meas tran outn_held find v(outn) at=$&instant
    let level[step] = level[step] + sample/4
    let common[step] = common[step] + (outp_held + outn_held)/8
    let k = k + 1
  end
  let step = step + 1
end
let short_level_mv = level[0]*1000
let pos_level_mv = level[1]*1000
let neg_level_mv = level[2]*1000
let short_cm_v = common[0]
let pos_cm_v = common[1]
let neg_cm_v = common[2]
print short_level_mv pos_level_mv neg_level_mv short_cm_v pos_cm_v neg_cm_v

* SEQUENCE TIMING
* An edge that never comes is taken as one after the end of the run. Crossings are timed
* from 20 ns on, clear of the supply ramp and the reset.
let after_run = 3e-6
let tm_on = after_run
let tm_off = after_run
let short_on = after_run
let short_off = after_run
let pos_on = after_run
let pos_off = after_run
let neg_on = after_run
let neg_off = after_run
let done_time = after_run
meas tran tm_on when v(xjiahold.tm)=$&half rise=1 from=20n
meas tran tm_off when v(xjiahold.tm)=$&half fall=1 from=20n
meas tran short_on when v(xjiahold.sel_short)=$&half rise=1 from=20n
meas tran short_off when v(xjiahold.sel_short)=$&half fall=1 from=20n
meas tran pos_on when v(xjiahold.sel_pos)=$&half rise=1 from=20n
meas tran pos_off when v(xjiahold.sel_pos)=$&half fall=1 from=20n
meas tran neg_on when v(xjiahold.sel_neg)=$&half rise=1 from=20n
meas tran neg_off when v(xjiahold.sel_neg)=$&half fall=1 from=20n
meas tran done_time when v(test_done)=$&half rise=1 from=20n
if done_time lt after_run
  let done_ns = done_time*1e9
  print done_ns
end

* Each held level reflects the selection at the clk rise that ends its track phase, at
* 5 ns + 50 ns k. Every read sample must see its own selection alone, and TEST_DONE must
* rise within half a period of the clk fall that starts hold 51.
let rise_short_first = 5e-9 + 50e-9*16
let rise_short_last = 5e-9 + 50e-9*19
let rise_pos_first = 5e-9 + 50e-9*32
let rise_pos_last = 5e-9 + 50e-9*35
let rise_neg_first = 5e-9 + 50e-9*48
let rise_neg_last = 5e-9 + 50e-9*51
let short_ok = tm_on lt rise_short_first and short_on lt rise_short_first and short_off gt rise_short_last and pos_on gt rise_short_last
let pos_ok = short_off lt rise_pos_first and pos_on lt rise_pos_first and pos_off gt rise_pos_last and neg_on gt rise_pos_last
let neg_ok = pos_off lt rise_neg_first and neg_on lt rise_neg_first and neg_off gt rise_neg_last and tm_off gt rise_neg_last
let selection_ok = short_ok and pos_ok and neg_ok
let done_ok = abs(done_time - 2580e-9) lt 25e-9

* REFERENCE SPAN AT THE PINS
* The divider draws 0.25 mA, so the 10 ohm reference sources leave about 495 mV between the
* pins. A tester measures that span, and its gain comes from it.
meas tran vrefp_pin avg v(vrefp) from=2400n to=2550n
meas tran vrefn_pin avg v(vrefn) from=2400n to=2550n
let reference_span_mv = (vrefp_pin - vrefn_pin)*1000
print reference_span_mv

* FIGURES
* The levels are held to 0 and +-250 mV, half the span of the references' set values, so
* the reference sources' drop counts against them.
if selection_ok and done_ok
  let short_error = abs(short_level_mv)
  let pos_error = abs(pos_level_mv - 250)
  let neg_error = abs(neg_level_mv + 250)
  let level_error_mv = short_error
  if pos_error gt level_error_mv
    let level_error_mv = pos_error
  end
  if neg_error gt level_error_mv
    let level_error_mv = neg_error
  end
  let tester_offset_mv = abs(short_level_mv)
  let tester_gain_error_pct = ((pos_level_mv - neg_level_mv)/reference_span_mv - 1)*100
  print level_error_mv tester_offset_mv tester_gain_error_pct
end
if done_ok eq 0
  echo "TEST_DONE did not rise between 2555 ns and 2605 ns, no level figure"
end
if selection_ok eq 0
  echo "a level was read outside its own selection, no level figure"
end
.endc
.end
