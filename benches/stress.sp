* jiahold bootstrapped device stress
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
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* full scale with the sign flipped every sample, so S3 closes on the widest
* plate-to-output difference at every hold
vinp inps 0 pulse(0.35 0.85 35n 1n 1n 49n 100n)
vinn inns 0 pulse(0.85 0.35 35n 1n 1n 49n 100n)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(xsha.xcore.xinput_p.xcore.gate) v(xsha.xcore.xinput_p.xcore.boot_top) v(xsha.xcore.xinput_p.xcore.boot_bottom) v(xsha.xcore.xinput_p.xcore.pass_gate) v(xsha.xcore.xinput_p.xcore.cascode) v(xsha.xcore.xinput_p.xcore.enb) v(xsha.xcore.xinput_p.xcore.enb_delayed) v(xsha.xcore.xinput_n.xcore.gate) v(xsha.xcore.xinput_n.xcore.boot_top) v(xsha.xcore.xinput_n.xcore.boot_bottom) v(xsha.xcore.xinput_n.xcore.pass_gate) v(xsha.xcore.xinput_n.xcore.cascode) v(xsha.xcore.xinput_n.xcore.enb) v(xsha.xcore.xinput_n.xcore.enb_delayed) v(xsha.xs3p.xcore.gate) v(xsha.xs3p.xcore.boot_top) v(xsha.xs3p.xcore.boot_bottom) v(xsha.xs3p.xcore.pass_gate) v(xsha.xs3p.xcore.cascode) v(xsha.xs3p.xcore.enb) v(xsha.xs3p.xcore.enb_delayed) v(xsha.xs3n.xcore.gate) v(xsha.xs3n.xcore.boot_top) v(xsha.xs3n.xcore.boot_bottom) v(xsha.xs3n.xcore.pass_gate) v(xsha.xs3n.xcore.cascode) v(xsha.xs3n.xcore.enb) v(xsha.xs3n.xcore.enb_delayed) v(inp) v(inn) v(outp) v(outn) v(xsha.ap) v(xsha.an) v(xsha.p1s) v(xsha.p2) v(vdda)

.control
* 20 ps steps resolve the edges of the bootstrap drivers
tran 20p 400n 0 20p uic

* WORST TERMINAL VOLTAGES
* every boosted device of S1 and S3, over the last four samples
let boot_gs_v = 0
let boot_gd_v = 0
let boot_ds_v = 0
let boot_gb_v = 0
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(inp))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.ap))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p1s) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(vdda) - v(xsha.xcore.xinput_p.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb_delayed) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.ap))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.gate))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_p.xcore.pass_gate))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb) - v(xsha.xcore.xinput_p.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb_delayed) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.ap) - v(inp))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.boot_bottom) - v(inp))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.boot_bottom) - v(xsha.ap))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(vdda) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.cascode) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.boot_bottom) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p1s) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.pass_gate) - v(xsha.xcore.xinput_p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(vdda) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_p.xcore.enb_delayed) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(inn))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.an))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p1s) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(vdda) - v(xsha.xcore.xinput_n.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb_delayed) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.an))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.gate))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_n.xcore.pass_gate))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb) - v(xsha.xcore.xinput_n.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb_delayed) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.an) - v(inn))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.boot_bottom) - v(inn))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.boot_bottom) - v(xsha.an))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(vdda) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.cascode) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.boot_bottom) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p1s) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p1s) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.pass_gate) - v(xsha.xcore.xinput_n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(vdda) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xcore.xinput_n.xcore.enb_delayed) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(outp))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.ap))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p2) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(vdda) - v(xsha.xs3p.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb_delayed) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.ap))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.gate))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3p.xcore.pass_gate))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb) - v(xsha.xs3p.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb_delayed) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.ap) - v(outp))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.boot_bottom) - v(outp))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.boot_bottom) - v(xsha.ap))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(vdda) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.cascode) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.boot_bottom) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p2) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.pass_gate) - v(xsha.xs3p.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(vdda) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3p.xcore.enb_delayed) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(outn))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.an))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.p2) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(vdda) - v(xsha.xs3n.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb_delayed) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gs_v
  let boot_gs_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.an))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.gate))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3n.xcore.pass_gate))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb) - v(xsha.xs3n.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb_delayed) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gd_v
  let boot_gd_v = worst
end
let stress = abs(v(xsha.an) - v(outn))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.boot_bottom) - v(outn))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.boot_bottom) - v(xsha.an))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(vdda) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.cascode))
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.cascode) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.boot_bottom) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_ds_v
  let boot_ds_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_top))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p2) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.p2) - v(vdda))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.pass_gate) - v(xsha.xs3n.xcore.boot_bottom))
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(vdda) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
let stress = abs(v(xsha.xs3n.xcore.enb_delayed) - 0)
meas tran worst max stress from=200n to=400n
if worst > boot_gb_v
  let boot_gb_v = worst
end
print boot_gs_v boot_gd_v boot_ds_v boot_gb_v
.endc
.end
