* jiahold power at 20 MS/s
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
vinp inps 0 sin(0.6 0.2228 9.6875meg)
vinn inns 0 sin(0.6 -0.2228 9.6875meg)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn) v(vdda) v(vddd) v(vcm) v(vrefp) v(vrefn) i(vdda) i(vddd) i(vcm) i(vrefp) i(vrefn)
.tran 1n 1010n uic

* AVERAGE OVER CYCLES 12 TO 19
* each pin delivers minus its source current times its pin voltage
.meas tran analog_mw avg par('-1000*v(vdda)*i(vdda)') from=605n to=1005n
.meas tran digital_mw avg par('-1000*v(vddd)*i(vddd)') from=605n to=1005n
.meas tran vcm_mw avg par('-1000*v(vcm)*i(vcm)') from=605n to=1005n
.meas tran vrefp_mw avg par('-1000*v(vrefp)*i(vrefp)') from=605n to=1005n
.meas tran vrefn_mw avg par('-1000*v(vrefn)*i(vrefn)') from=605n to=1005n
.meas tran outp_first find v(outp) at=602.1n
.meas tran outn_first find v(outn) at=602.1n
.meas tran outp_last find v(outp) at=952.1n
.meas tran outn_last find v(outn) at=952.1n
.meas tran cm_drift_mv param='abs((outp_first+outn_first)/2-(outp_last+outn_last)/2)*1000'
.meas tran power_mw param='analog_mw+digital_mw+vcm_mw+vrefp_mw+vrefn_mw'
.end
