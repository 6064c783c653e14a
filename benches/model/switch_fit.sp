* jiahold model fit, tracking error of the sampling core
* S1 closes after 25 ns of hold, which charges its bootstrap capacitors, and stays closed
* for two periods of the tone, with the bottom plates held at the common mode.
.param vcmi=0.6

* SUPPLY AND ENABLE
vdd vdd 0 dc {vdd}
ven ens 0 pwl(0 0 25n 0 25.2n {vdd})
ren ens en 50

* INPUT
* the tone of the SFDR record, through the same 50 ohm per side
vinp inps 0 sin(0.6 0.2228 9.6875meg)
vinn inns 0 sin(0.6 -0.2228 9.6875meg)
rinp inps inp 50
rinn inns inn 50
vxp xp 0 {vcmi}
vxn xn 0 {vcmi}

xdut inp inn ap an xp xn en vdd 0 jh_core

.save v(inps) v(inns) v(ap) v(an)

.control
tran 10p 270n 0 10p
linearize v(inps) v(inns) v(ap) v(an)
let source = v(inps) - v(inns)
let sampled = v(ap) - v(an)
wrdata track.txt source sampled
.endc
.end
