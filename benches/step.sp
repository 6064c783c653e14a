* jiahold offset, settling and gain
.include cells/jh_sha.spice
.param vdd=1.2 vddd=1.2

* SUPPLIES AND REFERENCES
* the supplies rise in 4 ns from the zero state, before the first clock edge
vdda vdda 0 dc {vdd} pwl(0 0 4n {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 4n {vddd})
vcm vcms 0 0.6
rcm vcms vcm 100
vrefp vrefps 0 0.85
rrefp vrefps vrefp 10
vrefn vrefns 0 0.35
rrefn vrefns vrefn 10

* CLOCK
* 21 samples, then the clock stays low so that sample 20 is held for 150 ns
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 21)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* zero up to sample 12, -0.5 V differential for samples 13 to 15,
* +0.5 V from sample 16 on; every change falls in a hold phase
vinp inps 0 pwl(0 0.6 635n 0.6 636n 0.35 785n 0.35 786n 0.85)
vinn inns 0 pwl(0 0.6 635n 0.6 636n 0.85 785n 0.85 786n 0.35)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)
.tran 1n 1200n uic

* HELD VALUES
* hold k starts at 30.1 ns + 50 ns k, and the next stage samples 22 ns later
.meas tran zero find par('v(outp)-v(outn)') at=652.1n
.meas tran before find par('v(outp)-v(outn)') at=802.1n
.meas tran first find par('v(outp)-v(outn)') at=852.1n
.meas tran last find par('v(outp)-v(outn)') at=1052.1n
.meas tran stretched find par('v(outp)-v(outn)') at=1180n
.meas tran outp_first find v(outp) at=652.1n
.meas tran outn_first find v(outn) at=652.1n
.meas tran outp_last find v(outp) at=1052.1n
.meas tran outn_last find v(outn) at=1052.1n

* FIGURES
* the reference for settling is sample 20, held for 150 ns after four samples of the same input;
* cm_drift_mv shows that the CMFB had converged by the first recorded sample
.meas tran cm_drift_mv param='abs((outp_first+outn_first)/2-(outp_last+outn_last)/2)*1000'
.meas tran offset_mv param='abs(zero)*1000'
.meas tran settling_error_mv param='abs(first-stretched)*1000'
.meas tran gain_error_pct param='abs((last-before)/1.0-1)*100'
.end
