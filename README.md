# Jiahold

Jiahold is the front-end sample-and-hold amplifier of a 10-bit, 20 MS/s pipeline converter in IHP SG13G2. It is a fully differential flip-around SHA on sg13_lv devices at 1.2 V (1.08 V to 1.32 V, -40 C to 125 C). It samples a 1.0 Vpp differential input with gate-bootstrapped switches onto 2 pF per side, and holds it for the next stage, which loads each output with 1 pF. A test mode connects the sampling capacitors to an rsil divider, and a test sequencer steps it through three DC levels, so a production tester can read offset and gain without an FFT. A real-number SystemVerilog model of the held output, with its parameters fitted from block simulations at each corner, is provided for converter testbenches. doc/datasheet.md is the datasheet.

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
  S2 (bootstrapped) holds X+ and X- at VCMI in track, and opens first
  jh_cmfb: switched-capacitor CMFB on OUTP/OUTN, its reference from a servoed replica in jh_ota
  jh_bias: constant-gm bias, VCMI
  jh_clkgen: non-overlapping track, early-track and hold phases from kit cells
```

## Results

Every figure below comes from the `signoff run signoff/jiahold.toml` of the CI run described under Checks, at the four corners of the specification (typ, slow_hot, slow_cold, fast_cold), with the offset and settling rows over 30 fixed-seed mismatch samples at typ. The sampling core jh_core is simulated from its drawn layout, as Magic's capacitance extraction with the isolbox diodes added, in every bench, and every other block from its schematic at transistor level with junction areas and estimated wire loads. The test-sequence row runs the whole jiahold top, with the sequencer's routed netlist as kit cells at transistor level. signoff labels the rows "met on the schematic" because the other blocks are not drawn. The worst corner is given, and doc/datasheet.md has every corner.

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
| Test levels through the sequencer, worst of SHORT, +250 mV, -250 mV | at most 12 mV | 3.73 mV | fast_cold |
| Model SFDR against the transistors | at most 3 dB | 17.87 dB, met at typ only (0.33 dB) | slow_cold, pending |
| Model SNDR, 4096 points (stretch) | at least 59 dB | 64.51 dB | slow_hot |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| Setup and hold slack, slow and fast Liberty with 5% derate | at least 0 ns | 14.264 ns, 0.124 ns | OpenROAD flow |
| Route violations | 0 | 0 | OpenROAD flow |

Rows of our own, outside the specification:

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| Settling error over 30 mismatch samples | at most 0.5 mV | 0.014 mV | typ, sample 25 |
| Worst Vgs, Vgd, Vds of the boosted devices of S1 and S3 | at most 1.5 V | 1.376, 1.384, 1.351 V | fast_cold |
| Worst Vgb of the same devices | at most 1.6 V | 1.376 V | fast_cold |
| Output common-mode spread over the SFDR record | at most 1 mV | 0.75 mV | fast_cold |
| Held operating point of the loop bench against the transient | at most 10 mV | 0.003 mV | slow_hot |
| S1 on-resistance over 0.35 V to 0.85 V (signoff/jiahold_core.toml, core alone) | at most 40 ohm | 35.1 ohm | slow_hot |

The noise row is met at every process corner at 125 C, with 172.1 uV at typ, 161.7 uV at slow_hot and 187.0 uV at fast_cold. Its sampled part is 86 to 99 uV and its hold-phase part 137 to 159 uV. Against the schematic core, the drawn core moved SFDR at slow_hot from 85.5 to 86.2 dB and feedthrough from -75.8 to -64.6 dBc, because the drawn wiring couples inp to ap by 11.9 fF. The SFDR figures above 95 dB lie near the simulator's numerical floor and move by several dB between runs with other tolerances. Only the model row and the lvs item of the drawn core (below) stand in `signoff/pending`.

The output common mode needs 16 clock cycles (0.8 us at 20 MS/s) after power-up to settle within 0.05 mV. The CMFB error falls by 0.54 to 0.57 each cycle from a start about 0.15 V off.

## Drawn core

`layout/jh_core.tcl` draws jh_core in Magic from the kit's device generators: the two S1 switches, each with its bootstrap devices in its own isolated p-well, and the 2 x 16 unit capacitors of 125 fF in one common-centroid array (columns P N N P P N N P) inside a ring of 28 dummy units, with grounded Metal5 and TopMetal1 shields between the plate routes and mirrored routes for ap/an and xp/xn. The core measures 148.8 um by 142.3 um (21,183 um2). `make layout` builds build/layout/jh_core.gds and the netlist that the benches simulate, and doc/jh_core.png is made from that GDS by `klayout -zz -r scripts/core_png.py`.

`signoff run signoff/jiahold_core.toml` shows no DRC error and runs the extraction. Its lvs item stays pending with a 'tool:' reason, because signoff 1.6c cannot read the kit's isolbox in a schematic and Magic extracts no isolbox diode. `make layout-check` stands in: a Magic extraction matched by netgen, with only the isolbox class and the shorted dummies left out, and with every named net of the switches checked. The planted fault `core_cap_unrouted` (one unit left off its plate route) makes it fail.

## Blocks

| Cell | File | Function |
|---|---|---|
| jh_bootcore | cells/jh_bootcore.spice | constant-Vgs NMOS switch in an isolated p-well, with the bottom-plate followers on their own pins |
| jh_bootsw | cells/jh_bootsw.spice | jh_bootcore with its followers on its own terminals, for every switch but S2 and the two CMFB switches onto the control node, whose followers sit on VCMI and vbl |
| jh_core | cells/jh_core.spice, layout/jh_core.tcl | two input switches S1 and the two 16-unit Cs arrays, drawn |
| jh_ota | cells/jh_ota.spice | folded-cascode first stage, common-source second stage with 2.7 pF at each output, 4 pF Miller capacitor with rsil nulling resistor, and the CMFB reference vbl from a copy of one output branch whose drain a servo holds at VCM |
| jh_cmfb | cells/jh_cmfb.spice | switched-capacitor common-mode feedback |
| jh_bias | cells/jh_bias.spice | constant-gm bias with start-up, cascode biases and VCMI |
| jh_testin | cells/jh_testin.spice | four 500 ohm rsil segments and six bootstrapped tap switches |
| jh_clkgen | cells/jh_clkgen.spice | clock phases and test gating from kit standard cells |
| jh_sha | cells/jh_sha.spice | analog top with S2 to S5 (all bootstrapped) and estimated wire loads outside the core |
| jh_sequencer | rtl/jh_sequencer.sv, flow/ | test sequencer, and its gate-level netlist of kit standard cells from the OpenROAD flow (build/flow/jh_sequencer.spice, written by scripts/sequencer_spice.tcl) |
| jiahold | cells/jiahold.spice | top: jh_sha with the sequencer netlist |
| jh_sha_model | model/jh_sha_model.sv | real-number model of the held output |

## Test sequencer and top

rtl/jh_sequencer.sv synchronises TEST_EN with two flip-flops on the rising clock edge, latches a rising request, and then selects SHORT, POS and NEG for 8 clock periods each (STEP_CYCLES), changing its outputs at falling edges only. It then raises TEST_DONE, which stays high until the next request or RST_N. A request is a rise of TEST_EN after a rising clock edge has sampled it low since RST_N was released, and the datasheet gives the tester's procedure with that rule. Eight samples a step leave four for the level to settle after each change and four for the tester's mean (design notes, Test sequence of eight samples a step). `make sequencer` runs its Icarus benches: a self-checking bench around the sequencer and the model (levels read as a tester reads them, TEST_EN held high or pulsed, a second request, a request during a sequence, RST_N in the middle of a sequence, a rise at the release of RST_N that must start nothing and one a clock later that must start a sequence, and a monitor on the edges and the one-hot selection), and a reset test that counts unknown outputs of the RTL and of the routed netlist with the kit's Verilog cells. `make flow` takes it through the kit's stock OpenROAD flow for ihp-sg13g2 (flow/config.mk, flow/jh_sequencer.sdc) at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, and `make netlist` writes the routed netlist as kit cell instances in the pin order of the kit's SPICE netlist, which jiahold simulates.

| Figure | Limit | Result |
|---|---|---|
| Sequencer bench failures | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 14.264 ns |
| Worst hold slack | at least 0 ns | 0.124 ns |
| Route violations | 0 | 0 |

The testmode bench runs the whole jiahold top, with the sequencer's 65 cells at transistor level, through the tester's sequence (RST_N released, TEST_EN raised, a full-scale tone on the pads), and reads the mean of the last four held samples of each step 22 ns into hold. It prints the level error only when TEST_DONE rose within half a period of its expected edge and every read sample saw its own selection alone. The tester's offset and gain below are computed as the datasheet says, with the reference span measured at the pins (about 495 mV, because the divider's 0.25 mA crosses the bench's 10 ohm reference sources), and set beside the step bench's figures at the same corner:

| Corner | Level error (limit 12 mV) | Tester's offset | Step bench offset | Tester's gain error | Step bench gain error (magnitude) |
|---|---|---|---|---|---|
| typ | 2.63 mV | 0.007 mV | 0.010 mV | -0.056 % | 0.039 % |
| slow_hot | 1.95 mV | 0.014 mV | 0.017 mV | -0.103 % | 0.100 % |
| slow_cold | 2.89 mV | 0.020 mV | 0.024 mV | -0.050 % | 0.038 % |
| fast_cold | 3.73 mV | 0.0005 mV | 0.003 mV | -0.048 % | 0.025 % |

Against the nominal levels of 0 and +-250 mV, the level error is mostly the references' drop of about 5 mV over the span. Against the pin span, the tester's gain error agrees in magnitude with the step bench's within 0.023 percentage points at every corner, and the two offsets agree within 0.004 mV. The two read the gain at different levels (+-0.25 V against +-0.5 V), and the tester with the tone still on the pads.

## Model

model/jh_sha_model.sv holds, in its equations, the mechanisms that set the transistor figures: the sampling switch's tracking time constant and its change with the input, a fifth-order static transfer of the hold path (gain error, offset and the odd and even terms), the slew rate, the closed-loop time constant and the start of the output's move in hold, and seeded Gaussian noise. The model bench (scripts/model_bench.tcl, a command bench) fits them at each corner from block simulations through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: 21 held DC levels of the whole SHA and the hold waveforms of the full-scale ones (benches/model/hold_fit.sp), and the tracking error of jh_core against the tone (benches/model/switch_fit.sp). It runs its own transistor SFDR record (the sfdr bench's deck), then the model on the same 64-point record with its noise off in Icarus (benches/model/jh_sha_model_tb.sv), and prints the difference of the two SFDR figures. It also runs the model on a 4096-point record with 187 uV rms of noise, the noise bench's worst figure at 125 C, for the stretch SNDR row. The fits (scripts/model_fit.tcl) are tested by `tests/test_model_fit.tcl`.

The model bench's own transistor record and fit decks use `reltol=3e-4`, against 1e-3 for the other benches. From 3e-4 to 1e-4 the record moved by 0.2 dB at typ and 0.8 dB at fast_cold (design notes, Tolerances of the model bench's transistor record).

| Corner | Transistor SFDR | Model SFDR | Difference (limit 3 dB) | Model SNDR, 4096 points (stretch, at least 59 dB) |
|---|---|---|---|---|
| typ | 100.42 dB | 100.09 dB | 0.33 dB | 64.52 dB |
| slow_hot | 85.42 dB | 91.28 dB | 5.86 dB | 64.51 dB |
| slow_cold | 85.03 dB | 102.89 dB | 17.87 dB | 64.52 dB |
| fast_cold | 105.94 dB | 101.40 dB | 4.54 dB | 64.52 dB |

The model agrees at typ and misses at the other three corners, by 17.9 dB at slow_cold. In every record the largest spur is the third harmonic (bin 29). The model's hold path is fitted to DC levels, and the transistors' hold phase also remembers the previous sample and adds an error that follows the input's slope at the sampling edge. At slow_hot these double the third harmonic, and at slow_cold, where the static transfer gives only 3 uV of it against 25 uV, they set it almost alone. At fast_cold the model reads 4.5 dB low, with a static fit whose third harmonic lies near the 1 uV precision of the held levels. The attempts so far are in the design notes (Model against the transistors), and the model_sfdr row stays in `signoff/pending`.

The planted circuit fault miller_quarter (tests/faults/miller_quarter.patch, the Miller capacitors drawn at a quarter of their 4 pF) fails the phase-margin row, 33.6 deg at typ against 60 deg. `make model-fault CORNER=typ` runs the model bench on a copy with it (run once, on a copy of the model bench of commit 8aba081 before the fit and spectrum scripts moved their shared procedures into scripts/measure_support.tcl; the clean figures are from the CI run): the fitted slew rate rose from 0.105 V/ns to 0.301 V/ns, the fitted time constant fell from 0.74 ns to 0.067 ns, because the ringing output crosses 90% and 99% of its level close together, and the transistor SFDR fell from 100.4 dB to 94.2 dB. The model read 106.4 dB, with its largest spur at bin 2, so it follows the faster slew but not the ringing that costs the transistors their SFDR.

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

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Magic 8.3 and netgen, Icarus Verilog 13 (`iverilog`, `vvp`), OpenROAD with the OpenROAD flow scripts and their ihp-sg13g2 platform under `$FLOW_HOME` (`/opt/orfs/flow` when unset), Yosys with its built-in slang front end (run by the flow), gnuplot 6 (`gnuplot-nox`) with the DejaVu fonts for the plots, Tcl 8.6 (`tclsh` with tcllib), GNU make and the sign-off command `signoff`. KLayout's Python module (`$PYTHON_EXE`) is needed only to redraw doc/jh_core.png and for `make area`. `signoff` is the project's sign-off and is not part of this repository. Only a last line of `SIGNOFF PASS` from it is signed off. While items stand in `signoff/pending` it ends with `SIGNOFF OPEN`. `make versions` prints the version of each tool and of the kit, and fails on a tool that is missing or gives no version.

The test command is

```
make test
```

which runs the unit tests (`tests/test_spectrum.tcl` for the spectrum script, `tests/test_loop_copy.tcl` for the loop bench's copies of jh_sha and jh_ota, and `tests/test_model_fit.tcl` for the model fits), builds the sequencer's netlist through the flow (`make netlist`), validates every configuration in `signoff/`, draws and extracts the core and matches it (`make layout-check`), and runs `signoff run` on each configuration. `.ci/run` installs the packages and calls it. One bench at one corner is run with `make sim BENCH=step CORNER=typ`. These targets run outside CI: `make crossed JOBS=3` (the start-up, loop, step and feedthrough benches at six crossed corners, 26 min), `make mismatch-slow-hot JOBS=3` (the 30 mismatch samples of the offset bench at slow_hot, 32 min), `make distortion` (the amplifier's inner nodes over the SFDR record at typ and slow_hot, and its saturation margins with a full-scale tone at slow_hot), `make model-fault CORNER=typ` (the model bench on a copy with the Miller capacitor fault), `make area` (the area estimate of the datasheet) and `make plots RUN="..."` (the datasheet's plots from the last `make signoff`, drawn by gnuplot from the bin levels of `scripts/spectrum.tcl bins` and the held waveform). Their results are in doc/design_notes.rst, doc/datasheet.md and this file.

`.ci/run` in a fresh clone of commit 8aba081 with an empty HOME and `../shared` beside it passed in 54 min 12 s on 8 cores, with SIGNOFF OPEN on both configurations and only pending items open. The spec check of signoff/jiahold.toml took 47 min 55 s and its planted faults 4 min 1 s, the unit tests and the flow about 2 min, and signoff/jiahold_core.toml under a minute. This is over the 30 min that CI aims at. The benches added in this round take about 150 of the 370 minutes of run time: the model bench 20 min at each corner, because its transistor record runs at `reltol=3e-4` (10.5 min at 1e-3 in the sfdr bench, both with all 8 cores busy) beside its fit decks, and the testmode bench of the whole top 17 to 19 min at each corner. signoff starts the runs in the order of the locked rows, so these long runs start in the second half. For the first 20 minutes a model bench run of the fault copy (two ngspice processes) shared the machine. The run was not repeated without `../shared`, and nothing in the lock handling changed. The figures in the tables above come from that run. These are benchmarks, not timed tests.

## Documents

- doc/datasheet.md: the datasheet, with doc/sfdr_spectrum.png, doc/step_response.png and doc/model_against_transistors.png from `make plots`
- doc/design_review.rst: the review of the plan, with the test or run that covers each finding
- doc/design_notes.rst: design failures met so far, with cause and fix, and the runs outside CI
- doc/jh_core.png: the drawn core, made by scripts/core_png.py from build/layout/jh_core.gds
