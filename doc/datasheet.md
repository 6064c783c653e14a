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

Every figure below comes from `signoff run signoff/jiahold.toml` in the CI run of commit 8aba081, at the four corners of the operating conditions. In every bench the sampling core is its drawn layout (Magic's capacitance extraction with the isolbox diodes added), and every other block is its schematic at transistor level, with junction areas and estimated wire loads. The sequencer is the gate-level netlist of the routed OpenROAD flow, as kit standard cells at transistor level. Rows marked model compare the real-number model with the same transistors.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| SFDR, 64-point record, 9.6875 MHz, -1 dBFS | at least 66 dB | 96.0 | 86.2 | 84.0 | 108.3 | transistors, extracted core |
| Settling error 22 ns into hold, 1.0 V step (mV) | at most 0.5 | 0.005 | 0.048 | 0.031 | 0.006 | transistors, extracted core |
| Output noise at 125 C, estimate from .noise (uV rms) | at most 200 | 172.1 | 161.7 | (as slow_hot) | 187.0 | transistors, extracted core |
| Differential loop phase margin (deg) | at least 60 | 72.6 | 73.2 | 74.6 | 71.0 | transistors, extracted core |
| CMFB loop phase margin (deg) | at least 45 | 102.8 | 109.3 | 103.8 | 97.5 | transistors, extracted core |
| Offset before trim, 30 mismatch samples (mV) | at most 6 | 3.38 (worst sample) | | | | transistors, extracted core |
| Power at 1.2 V, 20 MS/s (mW) | at most 8.5 | 5.76 | | | | transistors, extracted core |
| Test-mode feedthrough, full-scale tone (dBc) | at most -60 | -68.1 | -64.6 | -66.7 | -70.8 | transistors, extracted core |
| Gain error (%) | at most 0.5 typ, 1 every corner | 0.039 | 0.100 | 0.038 | 0.025 | transistors, extracted core |
| Test levels through the sequencer, worst error (mV) | at most 12 | 2.63 | 1.95 | 2.89 | 3.73 | transistors with the sequencer netlist, extracted core |
| Bias start-up after a 1 us supply ramp (us) | at most 2 | 0.848 | 0.849 | 0.891 | 0.838 | transistors |
| Model SFDR against the transistors (dB) | at most 3 | 0.33 | 5.86 | 17.87 | 4.54 | model and transistors, extracted core |
| Model SNDR, 4096 points, with noise (dB) | at least 59 (stretch) | 64.52 | 64.51 | 64.52 | 64.52 | model |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | RTL in Icarus |
| Setup and hold slack, slow and fast with 5% derate (ns) | at least 0 | 14.264, 0.124 | | | | routed netlist, OpenROAD |
| Route violations | 0 | 0 | | | | routed netlist, OpenROAD |

The model row is met at typ only, and it is not signed off. The model's hold path is fitted to held DC levels, while the transistors' third harmonic at the slow corners also comes from the hold phase's memory of the previous sample and from a sampling error that follows the input's slope. Until the model carries both, use it for noise, gain, offset and settling studies, and take SFDR from the transistor figures above.

Project rows of our own, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Settling error over the 30 mismatch samples (mV) | at most 0.5 | 0.014 | typ |
| Worst Vgs, Vgd, Vds, Vgb of the boosted devices of S1 and S3 (V) | at most 1.5, 1.5, 1.5, 1.6 | 1.376, 1.384, 1.351, 1.376 | fast_cold |
| Output common-mode spread over the SFDR record (mV) | at most 1 | 0.75 | fast_cold |
| S1 on-resistance, core alone (ohm) | at most 40 | 35.1 | slow_hot (signoff/jiahold_core.toml) |

### Plots

![Spectrum of the SFDR record at slow_cold, its worst corner](sfdr_spectrum.png)

![Held output after a +0.5 V sample at typ, and its settling error](step_response.png)

![Transistor and model spectra at slow_cold, the model's worst corner](model_against_transistors.png)

![Drawn sampling core](jh_core.png)

The first three are drawn by `make plots`, with the bin levels from scripts/spectrum.tcl and the gnuplot scripts in scripts/plots, and each names its run in its caption. The step response is the hold of the full-scale sample in the model bench's fit deck, which is the whole SHA with the extracted core. The layout is drawn by scripts/core_png.py from build/layout/jh_core.gds.

## Operation

CLK high tracks and CLK low holds. The input is sampled at the falling edge of CLK, on the bottom plates of the sampling capacitors, and the next stage samples the held output 22 ns into the hold phase. The outputs are shorted together while CLK is high, so every hold starts near zero differential. At slow_hot about 1.3% of the previous held value is still left at the end of the track phase.

The switched-capacitor common-mode feedback starts about 0.15 V from its settled level at power-up, and its error falls by 0.54 to 0.57 each clock cycle. The output common mode is within 0.05 mV of its final level after 16 cycles (0.8 us at 20 MS/s), which we give as the wake-up time. Samples taken before then carry the common-mode error into the differential output through mismatch only.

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

The mean of four samples also removes most of any tone that is still on the input pads, because the leakage from the pads turns by nearly half a period each sample. Eight samples a step leave the first four for the level to settle after each change; the held level is within STEP_SETTLE of its mean from the second sample on (testmode bench, see Performance), and the sequence takes 1.2 us of test time.

## Model

model/jh_sha_model.sv is a real-number SystemVerilog model of the held differential output, for converter testbenches. It has the analog ports of jh_sha as `real` ports (inp, inn, vcm, vrefp, vrefn in, outp and outn out) and its logic controls (clk, tm, sel_short, sel_pos, sel_neg). Its equations are:

- Sampling at the falling edge of clk plus SAMPLE_DELAY: u is vin = inp - inn taken on to that instant along its last slope s. In test mode u is 0, +(vrefp - vrefn)/2 or -(vrefp - vrefn)/2, and s is 0.
- Held level: y = OFFSET + GAIN u + NONLINEAR_2 u^2 + NONLINEAR_3 u^3 + NONLINEAR_4 u^4 + NONLINEAR_5 u^5 + PREVIOUS_1 u1 + PREVIOUS_2 u2 + STEP_3 (u - u1)^3 + SLOPE_1 s + SLOPE_LEVEL_2 s u^2 + SLOPE_3 s^3 + START_SLOPE s v0 (v0 - u1), where u1 and u2 are the two samples before, and v0 is vin at the rising edge of clk that started the track phase. A Gaussian sample of NOISE_RMS is added when it is not zero.
- Hold phase: from HOLD_DELAY after the falling edge, the output slews at SLEW_RATE toward y until SLEW_RATE x SETTLE_TAU is left, then settles exponentially with SETTLE_TAU. It is updated every UPDATE_STEP.
- Track phase: the differential output is zero, and outp and outn sit at vcm.

The model bench (`signoff sim signoff/jiahold.toml model --corner CORNER`) fits every parameter at a corner and writes them to model_parameters.svh in its run folder, as `localparam real` lines that a testbench can include and pass to the model. The held-value terms come from 52 samples of the whole SHA at pseudo-random levels and input slopes (benches/model/held_fit.sp), the hold phase from four full-scale holds of the same run, and NOISE_RMS from a .noise estimate of the SHA at the corner and its temperature. A testbench must update inp and inn in steps no longer than about 100 ps, because the model takes the input slope from the last two input values, and it should read the output a few picoseconds after the instant of interest, because the output moves in events.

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
| Sequencer | 120 um x 120 um, 14,400 um2 | placed and routed die of the OpenROAD flow (65 cells on 7,025 um2 of core) |
| Top jiahold | 78,232 um2 | estimate |

The estimate comes from `make area` (scripts/area_estimate.tcl), which sums the gate and diffusion area of every transistor and the drawn area of every cap_cmim and rsil in the flat netlist of the top, and doubles what lies outside the core for spacing, wells and wiring. The factor of two is an assumption. The drawn core is 5.6 times its own 3,757 um2 of devices, because of its dummy ring, isolated p-wells and shields, so the blocks that are not drawn yet can come out larger. Capacitors are 80% of the device area outside the core (the 4 pF Miller and 2.7 pF load capacitors of each side, the 3.75 pF VCMI capacitor and the 2 pF capacitor of the CMFB reference).
