* jiahold model fit, held levels and settling of the whole SHA
.include cells/jh_sha.spice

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
* 12 wake-up samples, then one sample at each of 21 levels
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 33)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT LEVELS
* -0.5 V to 0.5 V differential in 50 mV steps, taken in the order 8k mod 21 so that
* consecutive samples jump as far as a tone near Nyquist makes them. Each level is
* set 7 ns into track and holds through the sampling edge.
vinp inps 0 pwl(0 0.6 607n 0.6000 608n 0.3500 657n 0.3500 658n 0.5500
+ 707n 0.5500 708n 0.7500 757n 0.7500 758n 0.4250 807n 0.4250 808n 0.6250
+ 857n 0.6250 858n 0.8250 907n 0.8250 908n 0.5000 957n 0.5000 958n 0.7000
+ 1007n 0.7000 1008n 0.3750 1057n 0.3750 1058n 0.5750 1107n 0.5750 1108n 0.7750
+ 1157n 0.7750 1158n 0.4500 1207n 0.4500 1208n 0.6500 1257n 0.6500 1258n 0.8500
+ 1307n 0.8500 1308n 0.5250 1357n 0.5250 1358n 0.7250 1407n 0.7250 1408n 0.4000
+ 1457n 0.4000 1458n 0.6000 1507n 0.6000 1508n 0.8000 1557n 0.8000 1558n 0.4750
+ 1607n 0.4750 1608n 0.6750)
vinn inns 0 pwl(0 0.6 607n 0.6000 608n 0.8500 657n 0.8500 658n 0.6500
+ 707n 0.6500 708n 0.4500 757n 0.4500 758n 0.7750 807n 0.7750 808n 0.5750
+ 857n 0.5750 858n 0.3750 907n 0.3750 908n 0.7000 957n 0.7000 958n 0.5000
+ 1007n 0.5000 1008n 0.8250 1057n 0.8250 1058n 0.6250 1107n 0.6250 1108n 0.4250
+ 1157n 0.4250 1158n 0.7500 1207n 0.7500 1208n 0.5500 1257n 0.5500 1258n 0.3500
+ 1307n 0.3500 1308n 0.6750 1357n 0.6750 1358n 0.4750 1407n 0.4750 1408n 0.8000
+ 1457n 0.8000 1458n 0.6000 1507n 0.6000 1508n 0.4000 1557n 0.4000 1558n 0.7250
+ 1607n 0.7250 1608n 0.5250)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)

.control
tran 0.1n 1660n 0 0.1n uic
let held_diff = v(outp) - v(outn)

* HELD LEVELS
* read 22 ns into each hold, where the next stage samples
let levels = vector(21)
let held = vector(21)
let k = 0
let step = 0
while k < 21
  let levels[k] = -0.5 + 0.05*step
  let instant = 52.1e-9 + 50e-9*(12 + k)
  meas tran sample find held_diff at=$&instant
  let held[k] = sample
  let k = k + 1
  let step = step + 8
  if step >= 21
    let step = step - 21
  end
end
print levels held

* SETTLING
* the whole record, from which the holds of the -0.5 V sample (clk falls at 630.1 ns)
* and of the +0.5 V sample (1280.1 ns) are taken
wrdata settle.txt held_diff

set recorded = $curplot
setplot new
let levels = {$recorded}.levels
let held = {$recorded}.held
setscale levels
wrdata static.txt held
.endc
.end
