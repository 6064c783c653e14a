# Jiahold sample-and-hold

Jiahold is the front-end sample-and-hold amplifier of a 10-bit, 20 MS/s pipeline converter in IHP SG13G2. It samples a 1.0 Vpp differential input with gate-bootstrapped switches onto 2 pF per side and holds it, through a flip-around two-stage amplifier, for the next stage's 1 pF per side. Every device is sg13_lv at 1.2 V. A test sequencer lets a production tester read the offset and gain of the sample-and-hold from three DC levels, without an FFT.

## Block diagram

```
          +-------------------------------- jiahold ---------------------------------+
          |                                                                         |
  INP ----+--- S1 (bootstrapped) --- Cs 2 pF --+-- jh_ota (folded cascode,    ---+--+--- OUTP
  INN ----+--- S1 (bootstrapped) --- Cs 2 pF --+   common source, Miller)    ---+--+--- OUTN
          |        ^         ^                       ^            S3 feedback,  |
          |   jh_testin taps |                   jh_cmfb            S4 reset    |
  VREFP --+-- (rsil divider) |                   jh_bias (VCMI)                 |
  VREFN --+                  |                                                  |
          |             jh_clkgen  <-- TM, SEL_SHORT, SEL_POS, SEL_NEG --+      |
  CLK ----+------------------+                                          |      |
  RST_N --+------------------------------------------------ jh_sequencer      |
  TEST_EN +-------------------------------------------------------^  |        |
  TEST_DONE <--------------------------------------------------------+        |
          +-------------------------------------------------------------------+
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.2 V | analog supply |
| VDDD | supply | 1.2 V | clock generator and sequencer supply |
| VSS | ground | 0 V | the only ground |
| INP, INN | input | 0.6 V common mode, 1.0 Vpp differential full scale | from a 100 ohm differential source |
| OUTP, OUTN | output | 0.6 V common mode | held output, for 1 pF per side |
| VCM | input | 0.60 V | output common-mode reference |
| VREFP, VREFN | input | 0.85 V, 0.35 V | references of the test divider, 0.25 mA |
| CLK | input | VDDD logic, 20 MHz | high tracks, low holds |
| RST_N | input | VDDD logic | asynchronous reset of the sequencer, active low |
| TEST_EN | input | VDDD logic | test request, asynchronous to CLK |
| TEST_DONE | output | VDDD logic | high once the test sequence is over, until the next request or RST_N |

## Operating conditions

| Quantity | Range |
|---|---|
| VDDA and VDDD (together) | 1.08 V to 1.32 V |
| Junction temperature | -40 C to 125 C |
| Sample rate | 20 MS/s, 50 % duty |
| Input | 1.0 Vpp differential full scale at 0.6 V common mode, 100 ohm differential source |
| Load | 1 pF per output side |
| Process corners signed off | typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 125 C, wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs), fast_cold (ff, 1.32 V, -40 C, bcs) |

## Performance

Every figure below comes from `signoff run signoff/jiahold.toml` in the CI run of commit 9ade869, whose figures are the same to the printed digit as those of the runs of commits 86fbc84, bb4c96f, ec1efb3, af3a911 and e2a5275 (README, Checks), at the four signed-off corners (typ, slow_hot, slow_cold, fast_cold). These do not bound every figure over the operating conditions: with ff devices at 1.08 V and 125 C the SFDR is 75.3 dB (schematic core) and the gain error 0.46 % (extracted core; design notes, Crossed corners). In every bench the sampling core is its drawn layout (Magic's capacitance extraction with the isolbox diodes added), and every other block is its schematic at transistor level, with junction areas and estimated wire loads. The sequencer is the gate-level netlist of the routed OpenROAD flow, as kit standard cells at transistor level. Rows marked model compare the real-number model with the same transistors.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| SFDR, 64-point record, 9.6875 MHz, -1 dBFS (dB) | at least 66 | 105.2 | 93.7 | 96.5 | 105.3 | transistors, extracted core |
| Settling error 22 ns into hold, 1.0 V step (mV) | at most 0.5 | 0.011 | 0.016 | 0.006 | 0.012 | transistors, extracted core |
| Output noise at 125 C, estimate from .noise (uV rms) | at most 200 | 170.7 | 160.5 | (as slow_hot) | 185.7 | transistors, extracted core |
| Differential loop phase margin, worst of 0 and +-0.5 V (deg) | at least 60 | 75.0 | 75.9 | 77.1 | 73.3 | transistors, extracted core |
| CMFB loop phase margin (deg) | at least 45 | 100.8 | 106.7 | 101.0 | 95.8 | transistors, extracted core |
| Offset before trim, 30 mismatch samples (mV) | at most 6 | 3.96 (worst sample) | | | | transistors, extracted core |
| Power at 1.2 V, 20 MS/s (mW) | at most 8.5 | 6.14 | | | | transistors, extracted core |
| Test-mode feedthrough, full-scale tone (dBc) | at most -60 | -68.1 | -64.6 | -66.7 | -70.8 | transistors, extracted core |
| Gain error (%) | at most 0.5 typ, 1 every corner | 0.040 | 0.081 | 0.043 | 0.026 | transistors, extracted core |
| Test levels through the sequencer, worst error (mV) | at most 12 | 2.99 | 2.21 | 3.17 | 4.16 | transistors with the sequencer netlist, extracted core |
| Bias start-up after a 1 us supply ramp (us) | at most 2 | 0.848 | 0.850 | 0.891 | 0.838 | transistors |
| Model SFDR against the transistors (dB) | at most 3 | 1.26 | 2.78 | 2.55 | 3.68 | model and transistors, extracted core |
| Model SNDR, 4096 points, with noise (dB) | at least 59 (stretch) | 66.60 | 65.83 | 68.24 | 67.01 | model |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | RTL and routed netlist in Icarus |
| Setup and hold slack, slow and fast with 5% derate (ns) | at least 0 | 14.256, 0.124 | | | | routed netlist, OpenROAD |
| Route violations | 0 | 0 | | | | routed netlist, OpenROAD |

The model row is met at typ, slow_hot and slow_cold and missed at fast_cold, so it is not signed off. After four recorded attempts it stands as out of reach. At fast_cold the transistors' third harmonic is about 2 uV, below what the fit resolves, and the model reads a higher SFDR than the transistors there. Use the model for gain, offset, settling, memory, slope and noise studies at every corner, and take SFDR above 100 dB from the transistor figures above.

Project rows of our own, in the same run:

| Row | Limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Settling error over the 30 mismatch samples (mV) | at most 0.5 | 0.0063 (worst sample) | | | |
| Worst Vgs, Vgd, Vds of every bootstrapped device, 20 ps step (V) | at most 1.5 | 1.320, 1.303, 1.338 | 1.194, 1.180, 1.318 | 1.218, 1.207, 1.370 | 1.447, 1.426, 1.423 |
| Worst Vgb of the same devices (V) | at most 1.6 | 1.320 | 1.194 | 1.218 | 1.447 |
| Output common-mode spread over the SFDR record (mV) | at most 1 | 0.56 | 0.37 | 0.27 | 0.76 |
| Wake-up, samples to 0.05 mV of the settled common mode | at most 20 | 16 | 16 | 14 | 17 |
| First-stage common-mode loop phase margin (deg) | at least 45 | 58.5 | 61.5 | 61.2 | 54.8 |
| Phase margin of the CMFB reference servo (deg) | at least 45 | 69.7 | 74.6 | 74.0 | 64.0 |
| Output common mode against VCM (mV) | at most 10 | 0.48 | 1.37 | 0.17 | 0.50 |
| End-of-track residue after a full-scale sample (mV) | at most 0.1 | 0.000 | 0.061 | 0.016 | 0.000 |
| Memory of the previous full-scale sample at 22 ns (uV) | at most 20 | 14.4 | 14.3 | 15.7 | 14.7 |
| Cubic part of the held error at slopes of +-S and +-S/2 (uV) | at most 10 | 0.12 | 1.22 | 0.08 | 0.12 |
| S1 on-resistance, core alone (ohm) | at most 40 | | 35.1 | | |

The stress figures come from a uniform 20 ps step, which reads the peaks of the bootstrap drivers up to 61 mV low. Scratch runs of a deck with steps of at most 5 ps at every clk edge read 1.453 V at worst (Vgs and Vgb at fast_cold), so every stress row is still met. That deck takes about 1.4 times as long and has not run in CI yet (design notes, Stress peaks at a 20 ps step).

The SFDR record runs at reltol 3e-4, and its largest spur is the third harmonic at every corner. The figures above 95 dB lie near the simulator's numerical floor. The S1 on-resistance comes from signoff/jiahold_core.toml, the core alone at its worst corner.

### Plots

![Spectrum of the SFDR record at slow_hot, its worst corner](sfdr_spectrum.png)

![Held output after a +0.5 V sample at typ, and its settling error](step_response.png)

![Transistor and model spectra at fast_cold, the model's worst corner](model_against_transistors.png)

![Drawn sampling core](jh_core.png)

The first three are drawn by `make plots`, with the bin levels from scripts/spectrum.tcl and the gnuplot scripts in scripts/plots, and each names its run in its caption. The step response is the hold of the full-scale sample in the sfdr bench's fit deck, which is the whole SHA with the extracted core. The layout is drawn by scripts/core_png.py from build/layout/jh_core.gds.

## Operation

CLK high tracks and CLK low holds. The input is sampled at the falling edge of CLK, on the bottom plates of the sampling capacitors, and the next stage samples the held output 22 ns into the hold phase. The outputs and the first stage's outputs are shorted while CLK is high, so every hold starts near zero differential. At the end of the track phase at most 0.061 mV of a full-scale held value is left (memory bench), and a held sample moves by at most 15.7 uV at the next stage's sampling instant between a full-scale sample of either sign before it.

The switched-capacitor common-mode feedback starts 24 to 85 mV from its settled level two samples after power-up, and its error falls by about 0.6 each clock cycle. The output common mode is within 0.05 mV of its settled level after 17 samples (0.85 us at 20 MS/s) at fast_cold, the worst corner, which we give as the wake-up time (wakeup bench, zero input). Samples taken before then carry the common-mode error into the differential output through mismatch only.

## Test mode

The tester drives RST_N, TEST_EN and CLK, and reads OUTP - OUTN as it would in normal operation.

1. Release RST_N with TEST_EN low, and run CLK at 20 MHz.
2. Keep TEST_EN low over at least one rising edge of CLK after the release, then raise it. TEST_EN may stay high or fall again after a few clocks, because the sequencer latches the request. It is synchronised by two flip-flops on the rising edge of CLK, and the sequence starts at the falling edge that follows the second of them, two or three falling edges after the rise.
3. The sequencer then selects SHORT, POS and NEG for 8 clock periods each, changing the selection at falling edges of CLK. A track phase uses the selection present at its rising edge, so each level is held from the hold phase that starts one period after the change, for 8 samples.
4. TEST_DONE rises at the falling edge of CLK that ends the NEG step, 24 clock periods after the sequence starts, and the sample-and-hold returns to normal operation from the next sample on. TEST_DONE stays high until the next request or RST_N.

A request is a rise of TEST_EN after a rising edge of CLK has sampled it low since RST_N was released. The synchroniser is reset to the high level, so TEST_EN held high through RST_N, high when CLK starts, or raised before the first rising edge of CLK after the release, starts no sequence. A rise while the sequence runs is ignored.

The divider places the three levels at 0 V, +250 mV and -250 mV differential when VREFP and VREFN are exactly 0.85 V and 0.35 V at the pins. It draws 0.25 mA from the references, so any source impedance lowers the span, and the tester must measure it at the pins. With V_SHORT, V_POS and V_NEG the means of the last four held samples of each step, and V_REF = V(VREFP) - V(VREFN) measured at the pins during the sequence:

- offset = V_SHORT
- gain = (V_POS - V_NEG) / V_REF
- gain error = gain - 1

The mean of four samples also removes most of any tone that is still on the input pads, because the leakage from the pads turns by nearly half a period each sample. Eight samples a step leave the first four for the level to settle after each change. The mean of the first two samples of a step already lies within 0.02 mV of the mean of its last four at every corner (testmode bench, `early_error_mv`), and the whole sequence takes 1.2 us of test time.

## Model

model/jh_sha_model.sv is a real-number SystemVerilog model of the held differential output, for converter testbenches. It has the analog ports of jh_sha as `real` ports (inp, inn, vcm, vrefp, vrefn in, outp and outn out) and its logic controls (clk, tm, sel_short, sel_pos, sel_neg). Its equations are:

- Sampling at the falling edge of clk plus SAMPLE_DELAY: u is vin = inp - inn taken on to that instant along its last slope s. In test mode u is 0, +(vrefp - vrefn)/2 or -(vrefp - vrefn)/2, and s is 0.
- Held level: y = OFFSET + GAIN u + NONLINEAR_2 u^2 + NONLINEAR_3 u^3 + NONLINEAR_4 u^4 + NONLINEAR_5 u^5 + PREVIOUS_1 u1 + PREVIOUS_2 u2 + STEP_3 (u - u1)^3 + SLOPE_1 s + SLOPE_LEVEL_2 s u^2 + SLOPE_3 s^3 + START_SLOPE s v0 (v0 - u1), where u1 and u2 are the two samples before, and v0 is vin at the rising edge of clk that started the track phase. A Gaussian sample of NOISE_RMS is added when it is not zero.
- Hold phase: from HOLD_DELAY after the falling edge, the output slews at SLEW_RATE toward y until SLEW_RATE x SETTLE_TAU is left, then settles exponentially with SETTLE_TAU. It is updated every UPDATE_STEP.
- Track phase: the differential output is zero, and outp and outn sit at vcm.

The sfdr bench (`signoff sim signoff/jiahold.toml sfdr --corner CORNER`) fits every parameter at a corner and writes them to model_parameters.svh in its run folder, as `localparam real` lines that a testbench can include and pass to the model. The held-value terms come from 52 samples of the whole SHA at pseudo-random levels and input slopes (benches/model/held_fit.sp), the hold phase from four full-scale holds of the same run, and NOISE_RMS from a .noise estimate of the SHA at the corner and its temperature. A testbench must update inp and inn in steps no longer than about 100 ps, because the model takes the input slope from the last two input values, and it should read the output a few picoseconds after the instant of interest, because the output moves in events.

```systemverilog
`include "model_parameters.svh"
jh_sha_model #(
    .OFFSET(OFFSET), .GAIN(GAIN), .NONLINEAR_2(NONLINEAR_2), .NONLINEAR_3(NONLINEAR_3),
    .NONLINEAR_4(NONLINEAR_4), .NONLINEAR_5(NONLINEAR_5),
    .PREVIOUS_1(PREVIOUS_1), .PREVIOUS_2(PREVIOUS_2), .STEP_3(STEP_3),
    .SLOPE_1(SLOPE_1), .SLOPE_LEVEL_2(SLOPE_LEVEL_2), .SLOPE_3(SLOPE_3), .START_SLOPE(START_SLOPE),
    .HOLD_DELAY(HOLD_DELAY), .SETTLE_TAU(SETTLE_TAU), .SLEW_RATE(SLEW_RATE),
    .NOISE_RMS(NOISE_RMS), .NOISE_SEED(1)
) sha (
    .inp(inp), .inn(inn), .vcm(0.6), .vrefp(0.85), .vrefn(0.35), .clk(clk),
    .tm(tm), .sel_short(sel_short), .sel_pos(sel_pos), .sel_neg(sel_neg),
    .outp(outp), .outn(outn)
);
```

benches/model/jh_sha_model_tb.sv is such a testbench. The model is compiled with Icarus Verilog 13 (`iverilog -g2012`).

## Area

| Part | Area | Source |
|---|---|---|
| Sampling core jh_core (two S1 switches, 2 x 16 Cs units, dummy ring) | 148.8 um x 142.3 um, 21,183 um2 | drawn layout (layout/jh_core.tcl) |
| Rest of the SHA | 42,650 um2 | estimate: twice its 21,325 um2 of device area |
| SHA jh_sha | 63,832 um2 | estimate: core plus the rest |
| Sequencer | 120 um x 120 um, 14,400 um2 | placed and routed die of the OpenROAD flow, a fixed size (57 logic cells with 987 um2 of cell area) |
| Top jiahold | 78,232 um2 | estimate |

The estimate comes from `make area` (scripts/area_estimate.tcl), which sums the gate and diffusion area of every transistor and the drawn area of every cap_cmim and rsil in the flat netlist of the top, and doubles what lies outside the core for spacing, wells and wiring. The factor of two is an assumption. The drawn core is 5.6 times its own 3,757 um2 of devices, because of its dummy ring, isolated p-wells and shields, so the blocks that are not drawn yet can come out larger. Capacitors are 80% of the device area outside the core (the 4 pF Miller and 2.7 pF load capacitors of each side, the 3.75 pF VCMI capacitor and the 2 pF capacitor of the CMFB reference).
