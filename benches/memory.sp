* jiahold memory of the previous held sample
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
* 12 wake-up samples, then six full-scale ones
vclk clks 0 pulse(0 {vddd} 5n 0.2n 0.2n 24.8n 50n 18)
rclk clks clk 50
xtlo tlo vddd 0 sg13g2_tielo

* INPUT
* zero up to sample 11, then +0.5, +0.5, -0.5, -0.5, +0.5 and +0.5 V differential for
* samples 12 to 17. The input changes 1 ns after the read in hold, so that no compared
* held value carries the input step's feedthrough.
vinp inps 0 pwl(0 0.6 603n 0.6 604n 0.85 703n 0.85 704n 0.35 803n 0.35 804n 0.85)
vinn inns 0 pwl(0 0.6 603n 0.6 604n 0.35 703n 0.35 704n 0.85 803n 0.85 804n 0.35)
rinp inps inp 50
rinn inns inn 50

* DEVICE AND NEXT STAGE
xsha inp inn outp outn vcm vrefp vrefn clk tlo tlo tlo tlo vdda vddd 0 jh_sha
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)

* TOLERANCE
* From reltol=1e-3 to 1e-4 the full-scale held values move by up to 10 uV and the memory by
* 4 uV, against 1.5 uV from 1e-4 to 3e-5, so this deck tightens the tolerance.
.options reltol=1e-4

.control
tran 1n 910n uic
let held_diff = v(outp) - v(outn)
let missing = 0

* END-OF-TRACK RESIDUE
* Tracks 13 to 17 each follow a full-scale held sample. The clock starts to fall at
* 30 ns + 50 ns k, and the output is read 0.1 ns earlier, while S4 and S5 are still closed.
let residue = vector(5)
let k = 0
while k < 5
  let instant = 29.9e-9 + 50e-9*(13 + k)
  let sample = 1e3
  meas tran sample find held_diff at=$&instant
  if sample eq 1e3
    let missing = missing + 1
  end
  let residue[k] = sample
  let k = k + 1
end

* HELD SAMPLES
* hold k starts at 30.1 ns + 50 ns k, and the next stage samples 22 ns later
let held = vector(5)
let k = 0
while k < 5
  let instant = 52.1e-9 + 50e-9*(13 + k)
  let sample = 1e3
  meas tran sample find held_diff at=$&instant
  if sample eq 1e3
    let missing = missing + 1
  end
  let held[k] = sample
  let k = k + 1
end

* FIGURES
* Samples 14 and 15 (-0.5 V) and samples 16 and 17 (+0.5 V) have the same input and the
* same sample before the previous one, and differ only in the sign of the previous sample.
if missing eq 0
  let residue_mv = vecmax(abs(residue))*1000
  let memory_negative = abs(held[1] - held[2])
  let memory_positive = abs(held[3] - held[4])
  let memory_uv = memory_negative*1e6
  if memory_positive gt memory_negative
    let memory_uv = memory_positive*1e6
  end
  print residue_mv memory_uv
else
  echo "a read instant lies outside the run, no memory figure"
end
.endc
.end
