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
* 32 samples: the sequence, then four of normal operation after TEST_DONE
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 32)
rclk clks clk 50

* TESTER CONTROLS
* The synchroniser resets high and takes only a rise of TEST_EN after reset as a request, so
* TEST_EN is raised at 70 ns, after the clk rise at 55 ns has seen it low. The sequencer then
* switches to SHORT at the clk fall at 180 ns, so holds 4 to 11 are SHORT, 12 to 19 POS and
* 20 to 27 NEG, TEST_DONE rises at the clk fall at 1380 ns, and holds 28 to 31 sample the input.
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

.save v(outp) v(outn) v(inps) v(inns) v(vddd) v(test_done) v(vrefp) v(vrefn)
.save v(xjiahold.tm) v(xjiahold.sel_short) v(xjiahold.sel_pos) v(xjiahold.sel_neg)

.control
tran 1n 1610n uic
let held_diff = v(outp) - v(outn)
let source_diff = v(inps) - v(inns)
let half = vecmax(v(vddd))/2

* HELD LEVELS
* The tone on the pads leaks into every held level and turns by almost half a period from one
* sample to the next, so the mean of the last four samples of a step cancels about 95% of it.
* hold k starts at 30.1 ns + 50 ns k, and the next stage samples 22 ns later
let last_hold = vector(3)
let last_hold[0] = 11
let last_hold[1] = 19
let last_hold[2] = 27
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

* EARLY SAMPLES
* The mean of the first two samples of each step, which cancels the tone's leakage as the
* last four do, against the mean of the last four, for the number of samples a step needs
let early_error_mv = 0
let step = 0
while step < 3
  let k = last_hold[step] - 7
  let instant = 52.1e-9 + 50e-9*k
  meas tran first_sample find held_diff at=$&instant
  let instant = instant + 50e-9
  meas tran second_sample find held_diff at=$&instant
  let error = abs((first_sample + second_sample)/2 - level[step])*1000
  if error gt early_error_mv
    let early_error_mv = error
  end
  let step = step + 1
end
print early_error_mv

* SEQUENCE EDGES
* Each edge is timed from 20 ns on, clear of the supply ramp and the reset, and must lie within
* half a period of the clk fall that makes it. An edge that is not found keeps -1 and fails.
set edges = ( tm_on v(xjiahold.tm) rise 180n )
set edges = ( $edges short_on v(xjiahold.sel_short) rise 180n short_off v(xjiahold.sel_short) fall 580n )
set edges = ( $edges pos_on v(xjiahold.sel_pos) rise 580n pos_off v(xjiahold.sel_pos) fall 980n )
set edges = ( $edges neg_on v(xjiahold.sel_neg) rise 980n neg_off v(xjiahold.sel_neg) fall 1380n )
set edges = ( $edges tm_off v(xjiahold.tm) fall 1380n done_on v(test_done) rise 1380n )
let edges_found = 0
let edges_on_time = 0
set entry = ( )
foreach word $edges
  set entry = ( $entry $word )
  if $#entry = 4
    let $entry[1] = -1
    meas tran $entry[1] when $entry[2]=$&half $entry[3]=1 from=20n
    let edge_time = $entry[1]
    if edge_time gt 0
      let edges_found = edges_found + 1
    end
    if abs(edge_time - $entry[4]) lt 25n
      let edges_on_time = edges_on_time + 1
    end
    set entry = ( )
  end
end
let edges_expected = 9
print edges_found edges_on_time edges_expected
if done_on gt 0
  let done_ns = done_on*1e9
  print done_ns
end
let sequence_ok = edges_on_time eq edges_expected

* NORMAL OPERATION AFTER TEST_DONE
* Holds 28 to 31 must each follow the tone at its own sampling instant, 30.3 ns + 50 ns k.
* The bound of 20 mV covers the gain and offset rows and 0.3 ns of aperture at the tone's
* largest slope; a selection left on holds 0 or 250 mV, at least 140 mV from these samples.
let follow_error_mv = 0
let k = 28
while k le 31
  let instant = 30.3e-9 + 50e-9*k
  meas tran sampled find source_diff at=$&instant
  let instant = 52.1e-9 + 50e-9*k
  meas tran sample find held_diff at=$&instant
  let error = abs(sample - sampled)*1000
  if error gt follow_error_mv
    let follow_error_mv = error
  end
  let k = k + 1
end
print follow_error_mv
let follow_ok = follow_error_mv lt 20

* REFERENCE SPAN AT THE PINS
* The divider draws 0.25 mA, so the 10 ohm reference sources leave about 495 mV between the
* pins. A tester measures that span, and its gain comes from it.
meas tran vrefp_pin avg v(vrefp) from=1000n to=1350n
meas tran vrefn_pin avg v(vrefn) from=1000n to=1350n
let reference_span_mv = (vrefp_pin - vrefn_pin)*1000
print reference_span_mv

* FIGURES
* The levels are held to 0 and +-250 mV, half the span of the references' set values, so
* the reference sources' drop counts against them. The tester's offset and gain follow the
* datasheet's procedure: the mean of the last four samples of each step, and the span at
* the pins.
if sequence_ok and follow_ok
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
  let tester_offset_mv = short_level_mv
  let tester_gain_error_pct = ((pos_level_mv - neg_level_mv)/reference_span_mv - 1)*100
  print level_error_mv tester_offset_mv tester_gain_error_pct
end
if sequence_ok eq 0
  echo "an edge of the sequence is missing or off its clk fall, no level figure"
end
if follow_ok eq 0
  echo "a sample after TEST_DONE does not follow the input, no level figure"
end
.endc
.end
