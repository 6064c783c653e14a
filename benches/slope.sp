* jiahold held error against the input slope at the sampling edge
.include cells/jh_sha.spice
.param vdd=1.2 vddd=1.2
.param slope=0.0271 ; V/ns differential, the largest slope of the -1 dBFS tone at 9.6875 MHz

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
* 12 wake-up samples, then 11 around zero input
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 23)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* TIME STEPS AT THE SAMPLING EDGE
* A breakpoint every 10 ps from 30.15 ns to 30.55 ns of each period makes the solver step
* through every sampling edge alike. Without it the cubic part moves by up to 5 uV between
* reltol values from 1e-3 to 3e-5, and with it reltol=1e-3 gives the cubic part within about
* 1 uV of reltol=1e-4.
vgrid grid 0 pwl(0 0 30.15n 0 30.16n 0 30.17n 0 30.18n 0 30.19n 0 30.20n 0 30.21n 0 30.22n 0
+ 30.23n 0 30.24n 0 30.25n 0 30.26n 0 30.27n 0 30.28n 0 30.29n 0 30.30n 0 30.31n 0 30.32n 0
+ 30.33n 0 30.34n 0 30.35n 0 30.36n 0 30.37n 0 30.38n 0 30.39n 0 30.40n 0 30.41n 0 30.42n 0
+ 30.43n 0 30.44n 0 30.45n 0 30.46n 0 30.47n 0 30.48n 0 30.49n 0 30.50n 0 30.51n 0 30.52n 0
+ 30.53n 0 30.54n 0 30.55n 0 50n 0) r=0
rgrid grid 0 1k

* INPUT
* The differential input is a ramp in ns, which crosses zero at 30.3 ns + 50 ns k and runs from
* 10 ns before to 3 ns after, times the slope of sample k in V/ns. Samples 13, 16, 19 and 22
* take S, -S, S/2 and -S/2, and the others none. Each sloped sample follows two flat ones
* because a slope moves VCMI by up to 0.1 mV into the next sample, which changes the S2 drop.
* Ramp and slope change 1 ns after the read in hold, clear of the held values.
vramp ramp 0 pwl(0 3 3n 3 4n -10 20.3n -10 33.3n 3 50n 3) r=0
vslope slopes 0 pwl(0 0 653n 0 654n {slope} 703n {slope} 704n 0 803n 0 804n {-slope} 853n {-slope}
+ 854n 0 953n 0 954n {slope/2} 1003n {slope/2} 1004n 0 1103n 0 1104n {-slope/2})
bdiff diff 0 v = v(slopes)*v(ramp)
vmid mid 0 0.6
einp inps mid diff 0 0.5
einn inns mid diff 0 -0.5
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn) v(vddd) v(slopes) v(xsha.p1e) v(xsha.xp) v(xsha.xn) v(xsha.vcmi)

.control
tran 1n 1160n uic
let held_diff = v(outp) - v(outn)
let x_diff = v(xsha.xp) - v(xsha.xn)
let x_common = (v(xsha.xp) + v(xsha.xn))/2 - v(xsha.vcmi)
let half = vecmax(v(vddd))/2
let missing = 0

* SAMPLES
* meas returns seven digits, which leaves an instant near 1 us only to 1 ps, or 27 uV at the
* slope S. The p1e fall is therefore timed as a delay from the ramp's zero crossing, and the
* error is the held value less the source's differential voltage at that fall.
* X and VCMI are read as the clock starts to fall, before p1e moves and while S2 conducts.
let slope_us = vector(11)
let edge_ps = vector(11)
let error_uv = vector(11)
let x_diff_uv = vector(11)
let x_common_uv = vector(11)
let vcmi_mv = vector(11)
let k = 0
while k < 11
  let start = 25e-9 + 50e-9*(12 + k)
  let crossing = 30.3e-9 + 50e-9*(12 + k)
  let closing = 30e-9 + 50e-9*(12 + k)
  let instant = 52.1e-9 + 50e-9*(12 + k)
  let delay = 1
  let rate = 1e3
  let sample = 1e3
  let x_diff_read = 1e3
  let x_common_read = 1e3
  let vcmi_read = 1e3
  meas tran delay trig at=$&crossing targ v(xsha.p1e) val=$&half fall=1 td=$&start
  meas tran rate find v(slopes) at=$&crossing
  meas tran sample find held_diff at=$&instant
  meas tran x_diff_read find x_diff at=$&closing
  meas tran x_common_read find x_common at=$&closing
  meas tran vcmi_read find v(xsha.vcmi) at=$&closing
  if delay eq 1 or rate eq 1e3 or sample eq 1e3 or x_diff_read eq 1e3 or x_common_read eq 1e3 or vcmi_read eq 1e3
    let missing = missing + 1
  end
  let slope_us[k] = rate*1e3
  let edge_ps[k] = delay*1e12
  let error_uv[k] = (sample - rate*delay*1e9)*1e6
  let x_diff_uv[k] = x_diff_read*1e6
  let x_common_uv[k] = x_common_read*1e6
  let vcmi_mv[k] = vcmi_read*1e3
  let k = k + 1
end

* TABLE
* slope in V/us, p1e fall after the zero crossing in ps, held error, X differential and
* X common mode against VCMI in uV, VCMI in mV
let k = 0
while k < 11
  let row_slope = slope_us[k]
  let row_edge = edge_ps[k]
  let row_error = error_uv[k]
  let row_x_diff = x_diff_uv[k]
  let row_x_common = x_common_uv[k]
  let row_vcmi = vcmi_mv[k]
  echo "slope $&row_slope edge $&row_edge error $&row_error x_diff $&row_x_diff x_common $&row_x_common vcmi $&row_vcmi"
  let k = k + 1
end

* PARTS AGAINST THE SLOPE
* Each part is given in uV at the slope S. The odd part at S and at S/2 splits into a linear
* and a cubic term, and the even part is taken against the flat samples just before the
* sloped ones. X enters the held error with the opposite sign, so X is printed signed.
if missing eq 0
  foreach name error x_diff x_common
    let values = {$name}_uv
    let zero = (values[0] + values[3] + values[6] + values[9])/4
    let odd_full = (values[1] - values[4])/2
    let odd_half = (values[7] - values[10])/2
    let cubic = (odd_full - 2*odd_half)/0.75
    let {$name}_linear_uv = odd_full - cubic
    let {$name}_cubic_uv = cubic
    let {$name}_even_uv = (values[1] + values[4])/2 - zero
  end
  let slope_linear_uv = error_linear_uv
  let slope_cubic_uv = abs(error_cubic_uv)
  let slope_even_uv = error_even_uv
  print slope_linear_uv slope_cubic_uv slope_even_uv
  print x_diff_linear_uv x_diff_cubic_uv x_diff_even_uv x_common_linear_uv x_common_cubic_uv x_common_even_uv
else
  echo "a p1e fall or a read instant was not found, no slope figure"
end
.endc
.end
