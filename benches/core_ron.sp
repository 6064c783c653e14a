* jh_core S1 on-resistance in track mode
.param vdd=1.2

* SUPPLY AND ENABLE
* en stays low for 20 ns so that the bootstrap capacitors charge, then closes both switches
vdd vdd 0 dc {vdd}
ven en 0 pwl(0 0 20n 0 20.2n {vdd})

* INPUT STAIRCASE
* inp steps through 0.35 V to 0.85 V in 0.1 V steps of 10 ns each, and ap is held 5 mV
* below it, so the switch current gives the resistance at each level
vinp inp 0 pwl(0 0.35 30.2n 0.35 30.3n 0.45 40.2n 0.45 40.3n 0.55 50.2n 0.55 50.3n 0.65
+ 60.2n 0.65 60.3n 0.75 70.2n 0.75 70.3n 0.85)
vap ap 0 pwl(0 0.345 30.2n 0.345 30.3n 0.445 40.2n 0.445 40.3n 0.545 50.2n 0.545 50.3n 0.645
+ 60.2n 0.645 60.3n 0.745 70.2n 0.745 70.3n 0.845)
vinn inn 0 0.6
vxp xp 0 0.6
vxn xn 0 0.6

xdut inp inn ap an xp xn en vdd 0 jh_core

.save i(vap)
.control
tran 10p 80n

* RESISTANCE AT EACH LEVEL
* taken 9 ns into each step, well after the gate has settled
let ron = vector(6)
let k = 0
while k < 6
  let instant = 29.2e-9 + 10e-9*k
  meas tran current find i(vap) at=$&instant
  let ron[k] = 5e-3/abs(current)
  let k = k + 1
end
let ron_ohm = vecmax(ron)
print ron_ohm
.endc
.end
