* jiahold sfdr, 64-point coherent record
.include cells/jh_sha.spice
.param vdd=1.2 vddd=1.2

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcms 0 0.6
rcm vcms vcm 100
vrefp vrefps 0 0.85
rrefp vrefps vrefp 10
vrefn vrefns 0 0.35
rrefn vrefns vrefn 10

* CLOCK
* 10 wake-up samples, then the 64 recorded ones
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 74)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* 31 cycles in 64 samples, 0.4456 V differential peak (-1 dBFS)
vinp inps 0 sin(0.6 0.2228 9.6875meg)
vinn inns 0 sin(0.6 -0.2228 9.6875meg)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn) v(xsha.xcore.xinput_p.xcore.gate) v(xsha.xcore.xinput_p.xcore.boot_top) v(xsha.xcore.xinput_p.xcore.boot_bottom) v(xsha.xcore.xinput_p.xcore.pass_gate) v(xsha.xcore.xinput_p.xcore.cascode) v(xsha.xcore.xinput_p.xcore.enb) v(xsha.xcore.xinput_p.xcore.enb_delayed) v(xsha.xcore.xinput_n.xcore.gate) v(xsha.xcore.xinput_n.xcore.boot_top) v(xsha.xcore.xinput_n.xcore.boot_bottom) v(xsha.xcore.xinput_n.xcore.pass_gate) v(xsha.xcore.xinput_n.xcore.cascode) v(xsha.xcore.xinput_n.xcore.enb) v(xsha.xcore.xinput_n.xcore.enb_delayed) v(xsha.xs3p.xcore.gate) v(xsha.xs3p.xcore.boot_top) v(xsha.xs3p.xcore.boot_bottom) v(xsha.xs3p.xcore.pass_gate) v(xsha.xs3p.xcore.cascode) v(xsha.xs3p.xcore.enb) v(xsha.xs3p.xcore.enb_delayed) v(xsha.xs3n.xcore.gate) v(xsha.xs3n.xcore.boot_top) v(xsha.xs3n.xcore.boot_bottom) v(xsha.xs3n.xcore.pass_gate) v(xsha.xs3n.xcore.cascode) v(xsha.xs3n.xcore.enb) v(xsha.xs3n.xcore.enb_delayed) v(inp) v(inn) v(xsha.ap) v(xsha.an) v(xsha.p1s) v(xsha.p2) v(vdda)

.control
tran 1n 3710n uic
let held_diff = v(outp) - v(outn)

* RECORD
* hold k starts at 30.1 ns + 50 ns k, and the next stage samples 22 ns later
let held = vector(64)
let k = 0
while k < 64
  let instant = 52.1e-9 + 50e-9*(10 + k)
  meas tran sample find held_diff at=$&instant
  let held[k] = sample
  let k = k + 1
end
meas tran outp_first find v(outp) at=552.1n
meas tran outn_first find v(outn) at=552.1n
meas tran outp_last find v(outp) at=3702.1n
meas tran outn_last find v(outn) at=3702.1n
let cm_drift_mv = abs((outp_first + outn_first)/2 - (outp_last + outn_last)/2)*1000
print cm_drift_mv

* BOOTSTRAPPED DEVICE STRESS
* worst terminal voltages of every boosted device in S1 and S3 over the record
let boot_gs_v = 0
let boot_gd_v = 0
let boot_ds_v = 0
let boot_gb_v = 0
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(inp))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.ap))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p1s) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(vdda) - v(xsha.xcore.xinput_p.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb_delayed) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.ap))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.gate))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_p.xcore.pass_gate))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb) - v(xsha.xcore.xinput_p.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb_delayed) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.ap) - v(inp))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.boot_bottom) - v(inp))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.boot_bottom) - v(xsha.ap))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(vdda) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.cascode) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.boot_bottom) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p1s) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(vdda) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb_delayed) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(inn))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.an))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p1s) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(vdda) - v(xsha.xcore.xinput_n.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb_delayed) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.an))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.gate))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_n.xcore.pass_gate))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb) - v(xsha.xcore.xinput_n.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb_delayed) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.an) - v(inn))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.boot_bottom) - v(inn))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.boot_bottom) - v(xsha.an))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(vdda) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.cascode) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.boot_bottom) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p1s) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(vdda) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb_delayed) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(outp))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.ap))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p2) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(vdda) - v(xsha.xs3p.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb_delayed) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.ap))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.gate))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3p.xcore.pass_gate))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb) - v(xsha.xs3p.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb_delayed) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.ap) - v(outp))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.boot_bottom) - v(outp))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.boot_bottom) - v(xsha.ap))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(vdda) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.cascode) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.boot_bottom) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p2) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(vdda) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb_delayed) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(outn))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.an))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p2) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(vdda) - v(xsha.xs3n.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb_delayed) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.an))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.gate))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3n.xcore.pass_gate))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb) - v(xsha.xs3n.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb_delayed) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.an) - v(outn))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.boot_bottom) - v(outn))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.boot_bottom) - v(xsha.an))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(vdda) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.cascode))
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.cascode) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.boot_bottom) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p2) - v(vdda))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(vdda) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb_delayed) - 0)
meas tran worst max stress from=500n to=3700n
if worst > boot_gb_v
  let boot_gb_v = worst
end
print boot_gs_v boot_gd_v boot_ds_v boot_gb_v

set recorded = $curplot
setplot new
compose index start=0 stop=63 step=1
let held = {$recorded}.held
setscale index
wrdata held.txt held
.endc
.end
