# Jiahold

Jiahold is the front-end sample-and-hold amplifier of a 10-bit, 20 MS/s pipeline converter in IHP SG13G2. It is a fully differential flip-around SHA on sg13_lv devices at 1.2 V (1.08 V to 1.32 V, -40 C to 125 C). It samples a 1.0 Vpp differential input with gate-bootstrapped switches onto 2 pF per side, and holds it for the next stage, which loads each output with 1 pF. A test mode connects the sampling capacitors to an rsil divider, so a production tester can read offset and gain from three DC levels.

## Block diagram

```
            S1 (bootstrapped)     Cs 2 pF             +-------------+
  INP --o---/ ---------------o A+ ----||---- X+ --o---|-           +|--o-- OUTP
        |                    |                    |   |   jh_ota    |  |
        |   jh_testin taps --+       S2 to VCMI --+   |  2 stages,  |  |
        |   (rsil divider)   |                    |   |  Miller     |  |
  INN --o---/ ---------------o A- ----||---- X- --o---|+           -|--o-- OUTN
                             |                        +-------------+  |
                             +------------ S3 (hold) ------------------+
                                  S4 shorts OUTP-OUTN, S5 the first stage, in track
  jh_cmfb: switched-capacitor CMFB on OUTP/OUTN      jh_bias: constant-gm bias, VCMI
  jh_clkgen: non-overlapping track, early-track and hold phases from kit cells
```

## Results

Every figure below comes from the schematic, simulated at transistor level with junction areas and estimated wire loads. The run is the `signoff run signoff/jiahold.toml` of the CI run below, at the four corners of the specification (typ, slow_hot, slow_cold, fast_cold), with the offset and settling rows over 30 fixed-seed mismatch samples at typ. The worst corner is given.

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| SFDR, 64-point record, 9.6875 MHz, -1 dBFS | at least 66 dB | 85.9 dB (101.7 dB at typ) | slow_hot |
| Settling error 22 ns into hold, 1.0 V step | at most 0.5 mV | 0.060 mV | slow_hot |
| Noise at 125 C, an estimate from .noise | at most 200 uV rms | 187.3 uV (172.2 uV at typ) | fast_cold |
| Differential loop phase margin | at least 60 deg | 71.3 deg | fast_cold |
| CMFB loop phase margin | at least 45 deg | 97.4 deg | fast_cold |
| Offset, 30 mismatch samples | at most 6 mV | 3.66 mV (sigma of the magnitude 0.84 mV) | typ, sample 11 |
| Power at 1.2 V, 20 MS/s | at most 8.5 mW | 5.75 mW | typ |
| Test-mode feedthrough, worst of SHORT, POS, NEG | at most -60 dBc | -75.8 dBc | slow_hot |
| Gain error at typ | at most 0.5 % | 0.061 % | typ |
| Gain error at every corner | at most 1 % | 0.120 % | slow_hot |
| Bias start-up after a 1 us supply ramp | at most 2 us | 0.891 us | slow_cold |

Rows of our own, outside the specification:

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| Settling error over 30 mismatch samples | at most 0.5 mV | 0.014 mV | typ |
| Worst Vgs, Vgd, Vds of the boosted devices of S1 and S3 | at most 1.5 V | 1.356, 1.377, 1.352 V | fast_cold, fast_cold, slow_cold |
| Worst Vgb of the same devices | at most 1.6 V | 1.356 V | fast_cold |
| Held operating point of the loop bench against the transient | at most 10 mV | 0.002 mV | slow_cold |

The noise row is met at every process corner at 125 C, with 172.2 uV at typ, 161.8 uV at slow_hot and 187.3 uV at fast_cold. Its sampled part is 86 to 99 uV and its hold-phase part 137 to 159 uV. The attempts that brought it down from 264.8 uV are in doc/design_notes.rst. The testmode, model, sequencer and flow rows wait for parts that are not built yet, and the core is not drawn, so the SFDR row is met on the schematic and not yet on the extracted core. All of these stand in `signoff/pending`.

## Blocks

| Cell | File | Function |
|---|---|---|
| jh_bootcore | cells/jh_bootcore.spice | constant-Vgs NMOS switch in an isolated p-well, with the bottom-plate followers on their own pins |
| jh_bootsw | cells/jh_bootsw.spice | jh_bootcore with its followers on its own terminals, for every switch but the two CMFB switches onto the control node |
| jh_core | cells/jh_core.spice | two input switches S1 and the two 16-unit Cs arrays |
| jh_ota | cells/jh_ota.spice | folded-cascode first stage, common-source second stage with 2.7 pF at each output, 4 pF Miller capacitor with rsil nulling resistor |
| jh_cmfb | cells/jh_cmfb.spice | switched-capacitor common-mode feedback |
| jh_bias | cells/jh_bias.spice | constant-gm bias with start-up, cascode biases, CMFB reference and VCMI |
| jh_testin | cells/jh_testin.spice | four 500 ohm rsil segments and six bootstrapped tap switches |
| jh_clkgen | cells/jh_clkgen.spice | clock phases and test gating from kit standard cells |
| jh_sha | cells/jh_sha.spice | analog top with S2 to S5 and estimated wire loads |

## Ports of jh_sha

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda, vddd, vss | supply | 1.2 V, 1.2 V, 0 V | analog supply, clock supply, ground |
| inp, inn | input | 0.6 V common mode, 1.0 Vpp differential | from a 100 ohm differential source |
| outp, outn | output | 0.6 V common mode | held output, 1 pF per side |
| vcm | input | 0.60 V | output common-mode reference |
| vrefp, vrefn | input | 0.85 V, 0.35 V | test divider references |
| clk | input | logic | 20 MHz, high tracks, low holds |
| tm, sel_short, sel_pos, sel_neg | input | logic | test mode and its selection, changed at a falling clk edge |

## Checks

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6 (`tclsh`), GNU make and the sign-off command `signoff`. `signoff` is the project's sign-off and is not part of this repository. Only a last line of `SIGNOFF PASS` from it is signed off. While items stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

The test command is

```
make test
```

which runs the unit tests of the spectrum script (`tclsh tests/test_spectrum.tcl`), validates every configuration in `signoff/`, and runs `signoff run` on each of them. `.ci/run` installs the packages and calls it. One bench at one corner is run with `make sim BENCH=step CORNER=typ`.

`.ci/run` in a fresh clone with an empty HOME and `../shared` beside it took 18 min 25 s on 8 cores (142 min of CPU time), nearly all of it in `signoff run`, whose spec check took 18 min 17 s. The figures in the table above come from that run. Inside it each SFDR transient took about 6 min, and alone on an otherwise idle machine it took 4 min 12 s before the amplifier was resized, over the 3 min that we aim for. A looser charge tolerance, which cuts the Newton iterations by a third, stops the slow_hot run in a bootstrapped switch's isolbox diode (doc/design_notes.rst). These are benchmarks, not timed tests.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers each finding
- doc/design_notes.rst: design failures met so far, with cause and fix
