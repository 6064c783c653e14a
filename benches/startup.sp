* jiahold bias start-up
.include cells/jh_ota.spice
.param vdd=1.2

* SUPPLIES
* copy 1 sees a 1 us ramp from zero; copy 2 sees the final supply from the start
vramp vdd1 0 pwl(0 0 1u {vdd})
vflat vdd2 0 {vdd}
vcm vcms 0 0.6
rcm vcms vcm 100

* BIAS WITH ITS AMPLIFIER LOAD
* the loads take the CMFB reference as their gate, so each copy's outputs sit near VCM
xb1 vbp1 vbpc1 vbnc1 vbn1 vcmi1 vdd1 0 jh_bias
xa1 vcmi1 vcmi1 op1 on1 o1p1 o1n1 vbl1 vbl1 vcm vbp1 vbpc1 vbnc1 vbn1 vdd1 0 jh_ota
xb2 vbp2 vbpc2 vbnc2 vbn2 vcmi2 vdd2 0 jh_bias
xa2 vcmi2 vcmi2 op2 on2 o1p2 o1n2 vbl2 vbl2 vcm vbp2 vbpc2 vbnc2 vbn2 vdd2 0 jh_ota

* ZERO-CURRENT STATE OF COPY 2
* every PMOS gate at the supply, every NMOS gate and the start-up node at ground
.ic v(vbp2)={vdd} v(vbpc2)={vdd} v(vbl2)={vdd} v(xb2.sr)={vdd} v(vbn2)=0 v(xb2.rs)=0
+ v(vbnc2)=0 v(vcmi2)=0 v(xb2.st)=0

.tran 2n 5u uic

.control
run
meas tran ramp_end avg v(xb1.rs) from=4.5u to=5u
meas tran flat_end avg v(xb2.rs) from=4.5u to=5u

* Both copies are timed against the larger settled level, so a copy that never
* starts finds no crossing and keeps the full run length as its time. The level
* is at least 30 mV across rb (a third of its working value at every corner),
* so two dead copies fail too.
let settled = 0.03
if ramp_end > settled
  let settled = ramp_end
end
if flat_end > settled
  let settled = flat_end
end
let level = 0.9*settled
let ramp_t90 = 5e-6
let flat_t90 = 5e-6
meas tran ramp_t90 when v(xb1.rs)=$&level rise=1
meas tran flat_t90 when v(xb2.rs)=$&level rise=1
let ramp_time_us = ramp_t90*1e6
let flat_time_us = flat_t90*1e6
let startup_time_us = ramp_time_us
if flat_time_us > ramp_time_us
  let startup_time_us = flat_time_us
end
print ramp_time_us flat_time_us startup_time_us
.endc
.end
