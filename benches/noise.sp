* jiahold output noise, an estimate from .noise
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
* 14 samples, a 300 ns track and a 300 ns hold, each copied by one operating point;
* vclk2 adds the stretched track, and its dc value sets the phase of each .op
vclk1 clka 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 14)
vclk2 clks clka dc 0 pwl(0 0 705n 0 705.2n {vddd} 1005n {vddd} 1005.2n 0)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT AT THE COMMON MODE
vin ins 0 0.6
rinp ins inp 50
rinn ins inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* SAMPLED QUANTITY
* charge frozen on X when S2 opens, referred to the output: v(A) - (1 + Cx/Cs) v(X),
* with Cx = 0.35 pF of amplifier input, S2 and wiring against Cs = 2 pF
esa sa 0 xsha.ap xsha.an 1
esb sb sa xsha.xp xsha.xn -1.175

* OPERATING-POINT HOLDS
* open through the transient (uic), short for each operating point
vhx hx 0 0
lhx hx xsha.xp 1e12
vhy hy 0 0
lhy hy xsha.xn 1e12
vhc hc 0 0
lhc hc xsha.cmc 1e12
vh1 h1 0 0
lh1 h1 xsha.xs3p.xcore.gate 1e12
vh2 h2 0 0
lh2 h2 xsha.xs3n.xcore.gate 1e12
vh3 h3 0 0
lh3 h3 xsha.xcmfb.xs3p.xcore.gate 1e12
vh4 h4 0 0
lh4 h4 xsha.xcmfb.xs4p.gate 1e12
vh5 h5 0 0
lh5 h5 xsha.xcmfb.xs3n.xcore.gate 1e12
vh6 h6 0 0
lh6 h6 xsha.xcmfb.xs4n.gate 1e12
vh7 h7 0 0
lh7 h7 xsha.xcore.xinput_p.xcore.gate 1e12
vh8 h8 0 0
lh8 h8 xsha.xcore.xinput_n.xcore.gate 1e12
vh9 h9 0 0
lh9 h9 xsha.xs4.xcore.gate 1e12
vh10 h10 0 0
lh10 h10 xsha.xs5.xcore.gate 1e12
vh11 h11 0 0
lh11 h11 xsha.xcmfb.xs1p.xcore.gate 1e12
vh12 h12 0 0
lh12 h12 xsha.xcmfb.xs2p.xcore.gate 1e12
vh13 h13 0 0
lh13 h13 xsha.xcmfb.xs1n.xcore.gate 1e12
vh14 h14 0 0
lh14 h14 xsha.xcmfb.xs2n.xcore.gate 1e12

.control
save v(vddd) v(sb) v(outp) v(outn) v(xsha.xp) v(xsha.xn) v(xsha.cmc) v(xsha.xs3p.xcore.gate) v(xsha.xs3n.xcore.gate) v(xsha.xcmfb.xs3p.xcore.gate) v(xsha.xcmfb.xs4p.gate) v(xsha.xcmfb.xs3n.xcore.gate) v(xsha.xcmfb.xs4n.gate) v(xsha.xcore.xinput_p.xcore.gate) v(xsha.xcore.xinput_n.xcore.gate) v(xsha.xs4.xcore.gate) v(xsha.xs5.xcore.gate) v(xsha.xcmfb.xs1p.xcore.gate) v(xsha.xcmfb.xs2p.xcore.gate) v(xsha.xcmfb.xs1n.xcore.gate) v(xsha.xcmfb.xs2n.xcore.gate)
tran 1n 1310n uic

* TRACK STEADY STATE
meas tran vd find v(vddd) at=1000n
meas tran tx find v(xsha.xp) at=1000n
meas tran ty find v(xsha.xn) at=1000n
meas tran tc find v(xsha.cmc) at=1000n
meas tran touta find v(outp) at=1000n
meas tran toutb find v(outn) at=1000n
meas tran t7 find v(xsha.xcore.xinput_p.xcore.gate) at=1000n
meas tran t8 find v(xsha.xcore.xinput_n.xcore.gate) at=1000n
meas tran t9 find v(xsha.xs4.xcore.gate) at=1000n
meas tran t10 find v(xsha.xs5.xcore.gate) at=1000n
meas tran t11 find v(xsha.xcmfb.xs1p.xcore.gate) at=1000n
meas tran t12 find v(xsha.xcmfb.xs2p.xcore.gate) at=1000n
meas tran t13 find v(xsha.xcmfb.xs1n.xcore.gate) at=1000n
meas tran t14 find v(xsha.xcmfb.xs2n.xcore.gate) at=1000n

* HOLD STEADY STATE
meas tran hx find v(xsha.xp) at=1300n
meas tran hy find v(xsha.xn) at=1300n
meas tran hc find v(xsha.cmc) at=1300n
meas tran houta find v(outp) at=1300n
meas tran houtb find v(outn) at=1300n
meas tran h1 find v(xsha.xs3p.xcore.gate) at=1300n
meas tran h2 find v(xsha.xs3n.xcore.gate) at=1300n
meas tran h3 find v(xsha.xcmfb.xs3p.xcore.gate) at=1300n
meas tran h4 find v(xsha.xcmfb.xs4p.gate) at=1300n
meas tran h5 find v(xsha.xcmfb.xs3n.xcore.gate) at=1300n
meas tran h6 find v(xsha.xcmfb.xs4n.gate) at=1300n

* TRACK PHASE
* the nodes that float in track are pinned; the others keep a zero source behind an open inductor
alter @vclk2[dc] = $&vd
alter @vhx[dc] = $&tx
alter @vhy[dc] = $&ty
alter @vhc[dc] = $&tc
alter @vh7[dc] = $&t7
alter @vh8[dc] = $&t8
alter @vh9[dc] = $&t9
alter @vh10[dc] = $&t10
alter @vh11[dc] = $&t11
alter @vh12[dc] = $&t12
alter @vh13[dc] = $&t13
alter @vh14[dc] = $&t14
op
let track_error_mv = 1000*abs(v(outp) - tran1.touta)
if 1000*abs(v(outn) - tran1.toutb) > track_error_mv
  let track_error_mv = 1000*abs(v(outn) - tran1.toutb)
end
if 1000*abs(v(xsha.cmc) - tran1.tc) > track_error_mv
  let track_error_mv = 1000*abs(v(xsha.cmc) - tran1.tc)
end
print v(xsha.xp) v(xsha.xn) v(outp) v(outn) v(xsha.cmc) track_error_mv
noise v(sb) vin dec 20 1k 100g
setplot noise2
let sampled_uv_rms = 1e6*onoise_total
print sampled_uv_rms

* HOLD PHASE
setplot tran1
alter @vclk2[dc] = 0
alter @vhx[dc] = $&hx
alter @vhy[dc] = $&hy
alter @vhc[dc] = $&hc
alter @vh1[dc] = $&h1
alter @vh2[dc] = $&h2
alter @vh3[dc] = $&h3
alter @vh4[dc] = $&h4
alter @vh5[dc] = $&h5
alter @vh6[dc] = $&h6
alter @vh7[dc] = 0
alter @vh8[dc] = 0
alter @vh9[dc] = 0
alter @vh10[dc] = 0
alter @vh11[dc] = 0
alter @vh12[dc] = 0
alter @vh13[dc] = 0
alter @vh14[dc] = 0
op
let hold_error_mv = 1000*abs(v(outp) - tran1.houta)
if 1000*abs(v(outn) - tran1.houtb) > hold_error_mv
  let hold_error_mv = 1000*abs(v(outn) - tran1.houtb)
end
if 1000*abs(v(xsha.cmc) - tran1.hc) > hold_error_mv
  let hold_error_mv = 1000*abs(v(xsha.cmc) - tran1.hc)
end
print v(xsha.xp) v(xsha.xn) v(outp) v(outn) v(xsha.cmc) hold_error_mv
noise v(outp,outn) vin dec 20 1k 100g
setplot noise4
let hold_uv_rms = 1e6*onoise_total
let noise_uv_rms = sqrt(noise2.sampled_uv_rms^2 + hold_uv_rms^2)
let op_error_mv = op1.track_error_mv
if op2.hold_error_mv > op_error_mv
  let op_error_mv = op2.hold_error_mv
end
print hold_uv_rms noise_uv_rms op_error_mv
.endc
.end
