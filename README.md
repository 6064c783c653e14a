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

Every figure below comes from the `signoff run signoff/jiahold.toml` of the CI run of commit 9ade869 described under Checks, at the four corners of the specification (typ, slow_hot, slow_cold, fast_cold), with the offset and settling rows over 30 fixed-seed mismatch samples at typ. The sampling core jh_core is simulated from its drawn layout, as Magic's capacitance extraction with the isolbox diodes added, in every bench, and every other block from its schematic at transistor level with junction areas and estimated wire loads. The test-sequence row runs the whole jiahold top, with the sequencer's routed netlist as kit cells at transistor level. signoff labels the rows "met on the schematic" because the other blocks are not drawn. The worst of these four corners is given, and doc/datasheet.md gives all four. They do not bound every figure over the operating conditions: with ff devices at 1.08 V and 125 C the SFDR is 75.3 dB (schematic core) and the gain error 0.46 % (extracted core; design notes, Crossed corners).

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| SFDR, 64-point record, 9.6875 MHz, -1 dBFS | at least 66 dB | 93.7 dB (96.5 dB at slow_cold, 105.2 dB at typ, 105.3 dB at fast_cold) | slow_hot |
| Settling error 22 ns into hold, 1.0 V step | at most 0.5 mV | 0.016 mV | slow_hot |
| Noise at 125 C, an estimate from .noise | at most 200 uV rms | 185.7 uV (170.7 uV at typ) | fast_cold |
| Differential loop phase margin, worst of 0 and +-0.5 V held output | at least 60 deg | 73.3 deg | fast_cold |
| CMFB loop phase margin | at least 45 deg | 95.8 deg | fast_cold |
| Offset, 30 mismatch samples | at most 6 mV | 3.96 mV | typ, sample 23 |
| Power at 1.2 V, 20 MS/s | at most 8.5 mW | 6.14 mW | typ |
| Test-mode feedthrough, worst of SHORT, POS, NEG | at most -60 dBc | -64.6 dBc | slow_hot |
| Gain error at typ | at most 0.5 % | 0.040 % | typ |
| Gain error at every corner | at most 1 % | 0.081 % | slow_hot |
| Bias start-up after a 1 us supply ramp | at most 2 us | 0.891 us | slow_cold |
| Test levels through the sequencer, worst of SHORT, +250 mV, -250 mV | at most 12 mV | 4.16 mV | fast_cold |
| Model SFDR against the transistors | at most 3 dB | 3.68 dB, met at the other three corners | fast_cold, pending, out of reach |
| Model SNDR, 4096 points (stretch) | at least 59 dB | 65.83 dB | slow_hot |
| Sequencer bench failures, unknown outputs after reset (RTL and routed netlist) | 0, 0 | 0, 0 | Icarus |
| Setup and hold slack, slow and fast Liberty with 5% derate | at least 0 ns | 14.256 ns, 0.124 ns | OpenROAD flow |
| Route violations | 0 | 0 | OpenROAD flow |

Rows of our own, outside the specification:

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| Settling error over 30 mismatch samples | at most 0.5 mV | 0.0063 mV | typ, sample 3 |
| Worst Vgs, Vgd, Vds of every bootstrapped device (23 switches, every test selection) | at most 1.5 V | 1.447, 1.426, 1.423 V | fast_cold |
| Worst Vgb of the same devices | at most 1.6 V | 1.447 V | fast_cold |
| Output common-mode spread over the SFDR record | at most 1 mV | 0.76 mV | fast_cold |
| Wake-up, samples from power-up to 0.05 mV of the settled output common mode | at most 20 | 17 | fast_cold |
| First-stage common-mode loop phase margin | at least 45 deg | 54.8 deg | fast_cold |
| Phase margin of the servo of the CMFB reference | at least 45 deg | 64.0 deg | fast_cold |
| Output common mode against VCM | at most 10 mV | 1.37 mV | slow_hot |
| Held operating point of the loop bench against the transient | at most 10 mV | 0.137 mV | slow_cold |
| End-of-track residue after a full-scale sample | at most 0.1 mV | 0.061 mV | slow_hot |
| Memory of the previous full-scale sample at 22 ns | at most 20 uV | 15.7 uV | slow_cold |
| Cubic part of the held error at input slopes of +-S and +-S/2 | at most 10 uV | 1.22 uV | slow_hot |
| S1 on-resistance over 0.35 V to 0.85 V (signoff/jiahold_core.toml, core alone) | at most 40 ohm | 35.1 ohm | slow_hot |

The noise row is met at every process corner at 125 C, with 170.7 uV at typ, 160.5 uV at slow_hot and 185.7 uV at fast_cold. Its sampled part is 85 to 97 uV and its hold-phase part 136 to 158 uV. The SFDR record runs at reltol 3e-4, and the model is compared on the same record. At 1e-3 the same record read 90.7 dB at typ with numerical spurs (design notes, Numerical spurs in the SFDR record at reltol 1e-3). The largest spur is the third harmonic at every corner. The SFDR figures above 95 dB lie near the simulator's numerical floor and move by up to 0.8 dB between runs with other tolerances. `signoff/pending` holds only the model row and the lvs item of the drawn core (below). The stress figures come from a uniform 20 ps step, which reads the peaks of the bootstrap drivers up to 61 mV low. Scratch runs of a deck with steps of at most 5 ps at every clk edge read 1.453 V at worst (Vgs and Vgb at fast_cold), so every stress row is still met. That deck takes about 1.4 times as long and has not run in CI yet (design notes, Stress peaks at a 20 ps step).

The output common mode needs 17 samples (0.85 us at 20 MS/s) after power-up at fast_cold to settle within 0.05 mV, from a start 85 mV off two samples after power-up (wakeup bench, zero input).

## Drawn core

`layout/jh_core.tcl` draws jh_core in Magic from the kit's device generators: the two S1 switches, each with its bootstrap devices in its own isolated p-well, and the 2 x 16 unit capacitors of 125 fF in one common-centroid array (columns P N N P P N N P) inside a ring of 28 dummy units, with grounded Metal5 and TopMetal1 shields between the plate routes and mirrored routes for ap/an and xp/xn. The core measures 148.8 um by 142.3 um (21,183 um2). `make layout` builds build/layout/jh_core.gds and the netlist that the benches simulate, and doc/jh_core.png is made from that GDS by `klayout -zz -r scripts/core_png.py`.

`signoff run signoff/jiahold_core.toml` shows no DRC error and runs the extraction. Its lvs item stays pending with a 'tool:' reason, because signoff 1.6c cannot read the kit's isolbox in a schematic and Magic extracts no isolbox diode. `make layout-check` stands in: a Magic extraction matched by netgen, with only the isolbox class and the shorted dummies left out, and with every named net of the switches checked. The planted fault `core_cap_unrouted` (one unit left off its plate route) makes it fail.

## Blocks

| Cell | File | Function |
|---|---|---|
| jh_bootcore | cells/jh_bootcore.spice | constant-Vgs NMOS switch in an isolated p-well, with the bottom-plate followers on their own pins |
| jh_bootsw | cells/jh_bootsw.spice | jh_bootcore with its followers on its own terminals, for every switch but S2 and the two CMFB switches onto the control node, whose followers sit on VCMI and vbl |
| jh_core | cells/jh_core.spice, layout/jh_core.tcl | two input switches S1 and the two 16-unit Cs arrays, drawn |
| jh_ota | cells/jh_ota.spice | the amplifier as a level of the four cells below, whose two inner loops close between them |
| jh_ota_amp | cells/jh_ota_amp.spice | folded-cascode first stage, common-source second stage with 2.7 pF at each output, 4 pF Miller capacitor with rsil nulling resistor |
| jh_ota_cmdet | cells/jh_ota_cmdet.spice | first-stage common-mode detector that sets the fold sinks |
| jh_ota_replica, jh_ota_servo | cells/jh_ota_replica.spice, cells/jh_ota_servo.spice | the CMFB reference vbl: a copy of one output branch at 2/15 of its current, whose drain the servo holds at VCM |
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
| Unknown outputs after reset, RTL and routed netlist | 0 | 0 and 0 |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 14.256 ns |
| Worst hold slack | at least 0 ns | 0.124 ns |
| Route violations | 0 | 0 |

The planted fault sequencer_reset_unset_last (the reset of the synchroniser's last stage removed, rebuilt through the flow) gives 415 unknown outputs on the routed netlist and none on the RTL, and sequencer_skip_neg (the NEG step skipped) fails the self-checking bench.

The testmode bench runs the whole jiahold top, with the sequencer's 57 cells at transistor level, through the tester's sequence (RST_N released, TEST_EN raised, a full-scale tone on the pads) and four samples of normal operation after it. It reads the mean of the last four held samples of each step 22 ns into hold. It prints the level error only when all nine edges of the sequence (TM, SEL_SHORT, SEL_POS and SEL_NEG on and off, TEST_DONE) lie within half a period of their clock falls and the four samples after TEST_DONE follow the input at their own sampling instants within 20 mV (worst 3.6 mV, fast_cold). The tester's offset and gain below are computed as the datasheet's procedure says, from the same samples and with the reference span measured at the pins (about 495 mV, because the divider's 0.25 mA crosses the bench's 10 ohm reference sources), and set beside the step bench's figures at the same corner:

| Corner | Level error (limit 12 mV) | Tester's offset | Step bench offset | Tester's gain error | Step bench gain error (magnitude) | First two samples against the last four |
|---|---|---|---|---|---|---|
| typ | 2.99 mV | 0.359 mV | 0.366 mV | -0.056 % | 0.040 % | 0.007 mV |
| slow_hot | 2.21 mV | 0.299 mV | 0.305 mV | -0.091 % | 0.081 % | 0.010 mV |
| slow_cold | 3.17 mV | 0.295 mV | 0.300 mV | -0.049 % | 0.043 % | 0.017 mV |
| fast_cold | 4.16 mV | 0.428 mV | 0.433 mV | -0.048 % | 0.026 % | 0.011 mV |

Against the nominal levels of 0 and +-250 mV, the level error is mostly the references' drop of about 5 mV over the span. Against the pin span, the tester's gain error agrees in magnitude with the step bench's within 0.022 percentage points at every corner, and the two offsets agree within 0.007 mV. The two read the gain at different levels (+-0.25 V against +-0.5 V), and the tester with the tone still on the pads.

## Model

model/jh_sha_model.sv holds, in its equations, the mechanisms that set the transistor figures: gain error and offset, a fifth-order static transfer of the hold path, the memory of the two previous samples and of the step from the last one, the sampling error that follows the input's slope at the sampling edge (with its level and cubic terms and the slope at the start of track), the slew rate and closed-loop time constant of the hold phase, and seeded Gaussian noise. doc/datasheet.md gives its equations and parameters. The sfdr bench (scripts/sfdr_bench.tcl, a command bench) runs the transistor SFDR record (benches/sfdr.sp) through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and prints its figures first. Beside the record it fits the model at each corner from block simulations: 52 held samples of the whole SHA at pseudo-random levels and input slopes with a fixed seed (benches/model/held_fit.sp, with its input written by benches/model/held_input.tcl), the hold waveforms of its four full-scale samples, and the noise deck at the corner's own temperature. It then runs the model on the same 64-point record with its noise off in Icarus (benches/model/jh_sha_model_tb.sv), and prints the difference of the two SFDR figures. Only a failure of the record fails the bench: a failed fit deck, noise run, fit or model run leaves out only the model's figures, with the reason on stderr. It also runs the model on a 4096-point record with its fitted noise for the stretch SNDR row. The fits (scripts/model_fit.tcl, a least-squares fit by singular value decomposition) are tested by `tests/test_model_fit.tcl`.

The sfdr bench's record and fit deck use `reltol=3e-4`, against 1e-3 for the other benches. From 3e-4 to 1e-4 the record moved by 0.2 dB at typ and 0.8 dB at fast_cold (design notes, Tolerances of the model bench's transistor record). The record, the fit deck and the noise run go side by side, each on one thread, and the bench has 60 minutes in place of signoff's 30.

| Corner | Transistor SFDR (reltol 3e-4) | Model SFDR | Difference (limit 3 dB) | Fit residue, rms | Fitted noise | Model SNDR, 4096 points (stretch, at least 59 dB) |
|---|---|---|---|---|---|---|
| typ | 105.19 dB | 103.94 dB | 1.26 dB | 3.0 uV | 147.1 uV | 66.60 dB |
| slow_hot | 93.71 dB | 90.92 dB | 2.78 dB | 4.6 uV | 160.5 uV | 65.83 dB |
| slow_cold | 96.49 dB | 99.04 dB | 2.55 dB | 3.3 uV | 121.7 uV | 68.24 dB |
| fast_cold | 105.28 dB | 108.96 dB | 3.68 dB | 3.1 uV | 140.5 uV | 67.01 dB |

The model agrees within 3 dB at typ, slow_hot and slow_cold, and misses at fast_cold, where it reads 3.68 dB above the transistors. The largest spur is the third harmonic (bin 29) in every record. At fast_cold the transistors' third harmonic is about 2 uV, below the rms residue that the fit leaves on its held samples, so the fit cannot resolve it. The four attempts are in the design notes (Model against the transistors), with their records in signoff/out_of_reach/. The model_sfdr row stays in `signoff/pending` with this figure, as out of reach. The single runs of the model bench made during the third attempt gave 1.26, 2.78, 0.48 and 3.17 dB. Against them, the transistor records at typ and slow_hot are the same within 0.01 dB, while those at slow_cold and fast_cold moved by 2.1 and 0.5 dB (98.57 to 96.49 dB and 105.79 to 105.28 dB). We have not traced why the two cold corners moved.

The planted circuit fault miller_quarter (tests/faults/miller_quarter.patch, the Miller capacitors drawn at a quarter of their 4 pF) fails the phase-margin row: the loop bench read 35.2 deg at typ against 60 deg on a patched copy (design notes, The planted Miller fault passed the loop bench). `make model-fault CORNER=typ` runs the sfdr bench, with the model, on a copy with it. It was run once, on the model bench of commit 8aba081, before the model's third attempt: the fitted slew rate rose from 0.105 V/ns to 0.301 V/ns, the fitted time constant fell from 0.74 ns to 0.067 ns, because the ringing output crosses 90% and 99% of its level close together, and the transistor SFDR fell from 100.4 dB to 94.2 dB. The model read 106.4 dB, so it followed the faster slew but not the ringing that costs the transistors their SFDR. It has not been repeated on the present model.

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

which runs the unit tests (`tests/test_spectrum.tcl` for the spectrum script, `tests/test_loop_copy.tcl` for the loop bench's copies of the wiring of jh_sha and jh_ota, `tests/test_model_fit.tcl` for the model fits, and `tests/test_config_tables.tcl` for the configuration reader of `make crossed`), builds the sequencer's netlist through the flow (`make netlist`), validates every configuration in `signoff/`, draws and extracts the core and matches it (`make layout-check`), and runs `signoff run` on each configuration. `.ci/run` installs the packages and calls it.

One bench at one corner is run with `make sim BENCH=step CORNER=typ`. These targets run outside CI: `make crossed JOBS=3` (the start-up, loop, step and feedthrough benches at six crossed corners, 26 min), `make mismatch-slow-hot JOBS=3` (the 30 mismatch samples of the offset bench at slow_hot, 32 min), `make distortion` (the amplifier's inner nodes over the SFDR record at typ and slow_hot, and its saturation margins with a full-scale tone at slow_hot), `make model-fault CORNER=typ` (the sfdr bench with the model on a copy with the Miller capacitor fault), `make area` (the area estimate of the datasheet) and `make plots RUN="..."` (the datasheet's plots from the last `make signoff`, drawn by gnuplot from the bin levels of `scripts/spectrum.tcl bins` and the held waveform). Their results are in doc/design_notes.rst, doc/datasheet.md and this file.

`make versions` printed these on the machine of the CI run below:

| Tool | Version |
|---|---|
| ngspice | 45 |
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| KLayout | 0.30.12 (Python module of `$PYTHON_EXE`), 0.30.8 (klayout binary) |
| OpenROAD | 26Q2 |
| Yosys | 0.69+post |
| Icarus Verilog | 13.0 (stable) |
| gnuplot | 6.0 patchlevel 2 |
| Tcl | 8.6.16, tcllib 2.0 |
| signoff | 1.6c |
| IHP SG13G2 kit | /opt/pdk/ihp-sg13g2, changelog "Unreleased" (2024-10-14), sg13g2_stdcell rev0.1.4 (12 Jan 2026) |

The kit has no version file, so the line gives its changelog heading and the standard cells' revision.

`.ci/run` in a fresh clone of commit 9ade869, with an empty HOME and `../shared` beside it, passed in 63 min 1 s on 8 cores with SIGNOFF OPEN on both configurations and only pending items open. signoff judged every row and every planted fault itself: the spec check of signoff/jiahold.toml passed 31 of its 32 items in 3,255 s, with model_sfdr unmet and noted as out of reach with its four records, and the faults check caught all four planted faults in 324 s. It took 435.1 CPU-minutes (25,975 s user and 131 s system time, `/usr/bin/time`), more than twice the 200 CPU-minutes that CI allows. The run of commit 86fbc84 before it, on the same machine, took 433.2 CPU-minutes and gave the same table of rows, byte for byte. The run of commit bb4c96f ran the same simulations in 216.2 CPU-minutes, and every figure is the same to the printed digit; in the run of commit 9ade869 each bench took 1.5 to 2.3 times its CPU time, 2.0 times in all, on an Intel Xeon at 2.0 GHz with 8 virtual CPUs under KVM. The processor of the earlier run was not recorded. The runs of commits ec1efb3 and af3a911 took 195.7 and 189.0 CPU-minutes. So the CPU time of a whole run depends on the machine at least as much as on the benches, and the project is over its budget on this machine. The levers that remain are fewer transistors in every bench (design review, Q5, not built: 414 of about 560 transistors are in the 23 bootstrap cells, whose enable inverters and delay stage would be shared once a phase) and the shorter deck lengths listed as not tried below; none was taken in these runs. The figures in the tables above and doc/datasheet.md come from the run of commit 9ade869. These are benchmarks, not timed tests.

CPU time of each bench in the runs of commits 9ade869 and bb4c96f. ngspice 45's own accounting gives no CPU time (its `rusage cputime` prints the elapsed time), so for these runs a wrapper earlier in PATH ran each ngspice process under `/usr/bin/time`, and the times are summed by the run folder. The wrapper is not part of the project or of CI. The 94 ngspice processes took 422.9 and 209.4 CPU-minutes; the other 12.2 and 6.8 are the OpenROAD flow (twice: `make netlist` and the build of the reset fault), Magic, netgen, Icarus Verilog, signoff itself and apt. A run is one corner or mismatch sample; the sfdr bench runs three ngspice processes in each, of which the record and the fit deck took 16.4 to 18.1 CPU-minutes each in the run of commit 9ade869.

| Bench | Runs | CPU-minutes (9ade869) | CPU-minutes (bb4c96f) | Longest run (9ade869) | Shorter without losing its figure? |
|---|---|---|---|---|---|
| sfdr | 4 | 150.7 | 73.4 | 39.3 | no: the record and the fit deck run at reltol 3e-4, because at 1e-3 the record reads 1 to 15 dB away |
| offset | 30 | 64.7 | 31.3 | 2.4 | cut: a deck of its own with 15 samples in place of the step deck's 21 (design notes, Offset deck) |
| stress | 4 | 44.1 | 21.2 | 11.4 | no: its 20 ps step already reads the peaks up to 61 mV low, and a deck with steps of at most 5 ps at the edges alone takes about 1.4 times as long |
| testmode | 4 | 34.7 | 18.0 | 9.0 | cut from 52 to 32 samples (8 samples a step) |
| feedthrough | 4 | 23.4 | 10.9 | 6.0 | cut from 68 to 44 samples (8 samples a selection) |
| memory | 4 | 21.6 | 10.8 | 5.8 | not tried |
| slope | 4 | 16.4 | 8.7 | 4.3 | not tried |
| loop | 4 | 16.4 | 7.2 | 4.3 | not tried |
| wakeup | 4 | 14.5 | 7.1 | 3.8 | no: it gives the datasheet's wake-up figure |
| step | 4 | 12.0 | 6.1 | 3.1 | no: its figures moved when its 12 wake-up samples were cut to 6 |
| noise | 3 | 10.1 | 5.4 | 4.2 | not tried |
| power | 1 | 2.6 | 1.2 | 2.6 | already short |
| startup | 4 | 0.4 | 0.2 | 0.1 | already short |
| core_ron (signoff/jiahold_core.toml) | 4 | 0.5 | 0.4 | 0.1 | already short |
| loop with the miller_quarter fault | 4 | 10.5 | 7.1 | 2.7 | made by signoff's faults check |
| startup with the bias_no_kick fault | 4 | 0.3 | 0.2 | 0.1 | made by signoff's faults check |
| sequencer, flow, and the two sequencer faults | | not measured | not measured | | Icarus Verilog and OpenROAD, no ngspice |

A faster CMFB, which would have shortened the wake-up of every deck, was tried and not taken (design notes, Shorter wake-up in the benches).

## Documents

- doc/datasheet.md: the datasheet, with doc/sfdr_spectrum.png, doc/step_response.png and doc/model_against_transistors.png from `make plots`
- doc/design_review.rst: the review of the plan, with the test or run that covers each finding
- doc/design_notes.rst: design failures met so far, with cause and fix, and the runs outside CI
- doc/jh_core.png: the drawn core, made by scripts/core_png.py from build/layout/jh_core.gds
