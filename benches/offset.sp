* jiahold offset and settling of one mismatch sample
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
* 15 samples, then the clock stays low so that sample 14 is held for 150 ns
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 15)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* zero up to sample 12 after the same 12 wake-up samples as the step deck, -0.5 V
* differential for sample 13 and +0.5 V for sample 14; every change falls in a hold phase
vinp inps 0 pwl(0 0.6 635n 0.6 636n 0.35 685n 0.35 686n 0.85)
vinn inns 0 pwl(0 0.6 635n 0.6 636n 0.85 685n 0.85 686n 0.35)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)
.control
tran 1n 900n uic
let held_diff = v(outp) - v(outn)
let missing = 0

* HELD VALUES
* Hold k starts at 30.1 ns + 50 ns k, and the next stage samples 22 ns later. The settling
* reference is the same full-scale sample 150 ns into its hold.
set reads = ( zero 652.1n first 752.1n stretched 880n )
set read = ( )
foreach word $reads
  set read = ( $read $word )
  if $#read = 2
    let $read[1] = 1e3
    meas tran $read[1] find held_diff at=$read[2]
    if $read[1] eq 1e3
      let missing = missing + 1
    end
    set read = ( )
  end
end

* FIGURES
if missing eq 0
  let offset_mv = abs(zero)*1000
  let settling_error_mv = abs(first - stretched)*1000
  print offset_mv settling_error_mv
else
  echo "a read instant lies outside the run, no offset figure"
end
.endc
.end
