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

Every figure below comes from the `signoff run signoff/jiahold.toml` of the CI run described under Checks, at the four corners of the specification (typ, slow_hot, slow_cold, fast_cold), with the offset and settling rows over 30 fixed-seed mismatch samples at typ. The sampling core jh_core is simulated from its drawn layout, as Magic's capacitance extraction with the isolbox diodes added, in every bench, and every other block from its schematic at transistor level with junction areas and estimated wire loads. signoff labels the rows "met on the schematic" because the other blocks are not drawn. The worst corner is given.

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| SFDR, 64-point record, 9.6875 MHz, -1 dBFS | at least 66 dB | 84.0 dB (86.2 dB at slow_hot, 96.0 dB at typ, 108.3 dB at fast_cold) | slow_cold |
| Settling error 22 ns into hold, 1.0 V step | at most 0.5 mV | 0.048 mV | slow_hot |
| Noise at 125 C, an estimate from .noise | at most 200 uV rms | 187.0 uV (172.1 uV at typ) | fast_cold |
| Differential loop phase margin | at least 60 deg | 71.0 deg | fast_cold |
| CMFB loop phase margin | at least 45 deg | 97.5 deg | fast_cold |
| Offset, 30 mismatch samples | at most 6 mV | 3.38 mV | typ, sample 8 |
| Power at 1.2 V, 20 MS/s | at most 8.5 mW | 5.76 mW | typ |
| Test-mode feedthrough, worst of SHORT, POS, NEG | at most -60 dBc | -64.6 dBc | slow_hot |
| Gain error at typ | at most 0.5 % | 0.039 % | typ |
| Gain error at every corner | at most 1 % | 0.100 % | slow_hot |
| Bias start-up after a 1 us supply ramp | at most 2 us | 0.891 us | slow_cold |

Rows of our own, outside the specification:

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| Settling error over 30 mismatch samples | at most 0.5 mV | 0.014 mV | typ, sample 25 |
| Worst Vgs, Vgd, Vds of the boosted devices of S1 and S3 | at most 1.5 V | 1.376, 1.384, 1.351 V | fast_cold |
| Worst Vgb of the same devices | at most 1.6 V | 1.376 V | fast_cold |
| Output common-mode spread over the SFDR record | at most 1 mV | 0.75 mV | fast_cold |
| Held operating point of the loop bench against the transient | at most 10 mV | 0.003 mV | slow_hot |
| S1 on-resistance over 0.35 V to 0.85 V (signoff/jiahold_core.toml, core alone) | at most 40 ohm | 35.1 ohm | slow_hot |

The noise row is met at every process corner at 125 C, with 172.1 uV at typ, 161.7 uV at slow_hot and 187.0 uV at fast_cold. Its sampled part is 86 to 99 uV and its hold-phase part 137 to 159 uV. Against the schematic core, the drawn core moved SFDR at slow_hot from 85.5 to 86.2 dB and feedthrough from -75.8 to -64.6 dBc, because the drawn wiring couples inp to ap by 11.9 fF. The SFDR figures above 95 dB lie near the simulator's numerical floor and move by several dB between runs with other tolerances. The testmode, model, sequencer and flow rows wait for parts that are not built yet and stand in `signoff/pending`, with the lvs item of the drawn core (below).

The output common mode needs 16 clock cycles (0.8 us at 20 MS/s) after power-up to settle within 0.05 mV. The CMFB error falls by 0.54 to 0.57 each cycle from a start about 0.15 V off.

## Drawn core

`layout/jh_core.tcl` draws jh_core in Magic from the kit's device generators: the two S1 switches, each with its bootstrap devices in its own isolated p-well, and the 2 x 16 unit capacitors of 125 fF in one common-centroid array (columns P N N P P N N P) inside a ring of 28 dummy units, with grounded Metal5 and TopMetal1 shields between the plate routes and mirrored routes for ap/an and xp/xn. The core measures 148.8 um by 142.3 um (21,183 um2). `make layout` builds build/layout/jh_core.gds and the netlist that the benches simulate, and doc/jh_core.png is made from that GDS by `klayout -zz -r scripts/core_png.py`.

`signoff run signoff/jiahold_core.toml` shows no DRC error and runs the extraction. Its lvs item stays pending with a 'tool:' reason, because signoff 1.6c cannot read the kit's isolbox in a schematic and Magic extracts no isolbox diode. `make layout-check` stands in: a Magic extraction matched by netgen, with only the isolbox class and the shorted dummies left out, and with every named net of the switches checked. The planted fault `core_cap_unrouted` (one unit left off its plate route) makes it fail.

## Blocks

| Cell | File | Function |
|---|---|---|
| jh_bootcore | cells/jh_bootcore.spice | constant-Vgs NMOS switch in an isolated p-well, with the bottom-plate followers on their own pins |
| jh_bootsw | cells/jh_bootsw.spice | jh_bootcore with its followers on its own terminals, for every switch but the two CMFB switches onto the control node |
| jh_core | cells/jh_core.spice, layout/jh_core.tcl | two input switches S1 and the two 16-unit Cs arrays, drawn |
| jh_ota | cells/jh_ota.spice | folded-cascode first stage, common-source second stage with 2.7 pF at each output, 4 pF Miller capacitor with rsil nulling resistor |
| jh_cmfb | cells/jh_cmfb.spice | switched-capacitor common-mode feedback |
| jh_bias | cells/jh_bias.spice | constant-gm bias with start-up, cascode biases, CMFB reference and VCMI |
| jh_testin | cells/jh_testin.spice | four 500 ohm rsil segments and six bootstrapped tap switches |
| jh_clkgen | cells/jh_clkgen.spice | clock phases and test gating from kit standard cells |
| jh_sha | cells/jh_sha.spice | analog top with S2 to S5 and estimated wire loads outside the core |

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

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Magic 8.3 and netgen, Tcl 8.6 (`tclsh`), GNU make and the sign-off command `signoff`. KLayout is needed only to redraw doc/jh_core.png. `signoff` is the project's sign-off and is not part of this repository. Only a last line of `SIGNOFF PASS` from it is signed off. While items stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

The test command is

```
make test
```

which runs the unit tests (`tests/test_spectrum.tcl` for the spectrum script, `tests/test_loop_copy.tcl` for the loop bench's copy of jh_sha), validates every configuration in `signoff/`, draws and extracts the core and matches it (`make layout-check`), and runs `signoff run` on each configuration. `.ci/run` installs the packages and calls it. One bench at one corner is run with `make sim BENCH=step CORNER=typ`. Three targets run outside CI, while designing: `make crossed JOBS=3` (the start-up, loop, step and feedthrough benches at six crossed corners, 26 min), `make mismatch-slow-hot JOBS=3` (the 30 mismatch samples of the offset bench at slow_hot, 32 min) and `make distortion` (the amplifier's inner nodes over the SFDR record at typ and slow_hot). Their results are in doc/design_notes.rst.

`.ci/run` in a fresh clone with an empty HOME and `../shared` beside it took 27 min 48 s on 8 cores, of which the spec check of signoff/jiahold.toml took 26 min 51 s and signoff/jiahold_core.toml under a minute. That is within the 30 min that CI allows, with little room: the 30 mismatch runs of the step deck take 38% of its 208 min of run time. The figures in the tables above come from that run. Inside it each SFDR transient, with the extracted core, took 9 min 9 s to 9 min 26 s with all 8 cores busy. Alone on an idle machine the schematic's took 4 min 12 s before the amplifier was resized, over the 3 min that we aim for. The runs that tried to shorten it are in doc/design_notes.rst (Simulation time). These are benchmarks, not timed tests.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers each finding
- doc/design_notes.rst: design failures met so far, with cause and fix, and the runs outside CI
- doc/jh_core.png: the drawn core, made by scripts/core_png.py from build/layout/jh_core.gds
