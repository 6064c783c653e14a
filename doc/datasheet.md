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

## Operation

CLK high tracks and CLK low holds. The input is sampled at the falling edge of CLK, on the bottom plates of the sampling capacitors, and the next stage samples the held output 22 ns into the hold phase. The outputs are shorted together while CLK is high, so every hold starts from zero differential.

The switched-capacitor common-mode feedback starts about 0.15 V from its settled level at power-up, and its error falls by 0.54 to 0.57 each clock cycle. The output common mode is within 0.05 mV of its final level after 16 cycles (0.8 us at 20 MS/s), which we give as the wake-up time. Samples taken before then carry the common-mode error into the differential output through mismatch only.

## Test mode

The tester drives RST_N, TEST_EN and CLK, and reads OUTP - OUTN as it would in normal operation.

1. Release RST_N with TEST_EN low, and run CLK at 20 MHz.
2. Raise TEST_EN. It may stay high or fall again after a few clocks, because the sequencer latches the request. It is synchronised by two flip-flops on the rising edge of CLK, and the sequence starts at the second falling edge of CLK after the rise.
3. The sequencer then selects SHORT, POS and NEG for 16 clock periods each, changing the selection at falling edges of CLK. A track phase uses the selection present at its rising edge, so each level is held from the hold phase that starts one period after the change, for 16 samples.
4. TEST_DONE rises at the falling edge of CLK that ends the NEG step, 48 clock periods after the sequence starts, and the sample-and-hold returns to normal operation. TEST_DONE stays high until the next request or RST_N.

A rise of TEST_EN while the sequence runs is ignored. TEST_EN held high through RST_N is not a request, because the synchroniser is reset to the high level, so a new sequence needs TEST_EN low for at least two clocks and then high again.

The divider places the three levels at 0 V, +250 mV and -250 mV differential, from VREFP = 0.85 V and VREFN = 0.35 V. From the held levels V_SHORT, V_POS and V_NEG of the last sample of each step:

- offset = V_SHORT
- gain = (V_POS - V_NEG) / (VREFP - VREFN), with VREFP - VREFN = 500 mV
- gain error = gain - 1

The mean of the last four samples of each step removes most of any tone that is still on the input pads, because the leakage from the pads turns by nearly half a period each sample.

## Model

model/jh_sha_model.sv is a real-number SystemVerilog model of the held differential output, for converter testbenches. It has the analog ports of jh_sha as `real` ports (inp, inn, vcm, vrefp, vrefn in, outp and outn out) and its logic controls (clk, tm, sel_short, sel_pos, sel_neg). Its equations are:

- Sampling at the falling edge of clk plus SAMPLE_DELAY: u = vin - (TRACK_TAU + TRACK_TAU_1 vin + TRACK_TAU_2 vin^2) dvin/dt, where vin = inp - inn. In test mode u is 0, +(vrefp - vrefn)/2 or -(vrefp - vrefn)/2.
- Held level: y = OFFSET + GAIN u + NONLINEAR_2 u^2 + NONLINEAR_3 u^3 + NONLINEAR_4 u^4 + NONLINEAR_5 u^5, plus a Gaussian sample of NOISE_RMS when it is not zero.
- Hold phase: from HOLD_DELAY after the falling edge, the output slews at SLEW_RATE toward y until SLEW_RATE x SETTLE_TAU is left, then settles exponentially with SETTLE_TAU. It is updated every UPDATE_STEP.
- Track phase: the differential output is zero, and outp and outn sit at vcm.

The model bench (`signoff sim signoff/jiahold.toml model --corner CORNER`) fits every parameter at a corner and writes them to model_parameters.svh in its run folder, as `localparam real` lines that a testbench can include and pass to the model. A testbench must update inp and inn in steps no longer than about 100 ps, because the model takes the input slope from the last two input values, and it should read the output a few picoseconds after the instant of interest, because the output moves in events.

```systemverilog
`include "model_parameters.svh"
jh_sha_model #(
    .TRACK_TAU(TRACK_TAU), .TRACK_TAU_1(TRACK_TAU_1), .TRACK_TAU_2(TRACK_TAU_2),
    .OFFSET(OFFSET), .GAIN(GAIN), .NONLINEAR_2(NONLINEAR_2), .NONLINEAR_3(NONLINEAR_3),
    .NONLINEAR_4(NONLINEAR_4), .NONLINEAR_5(NONLINEAR_5), .HOLD_DELAY(HOLD_DELAY),
    .SETTLE_TAU(SETTLE_TAU), .SLEW_RATE(SLEW_RATE), .NOISE_RMS(NOISE_RMS), .NOISE_SEED(1)
) sha (
    .inp(inp), .inn(inn), .vcm(0.6), .vrefp(0.85), .vrefn(0.35), .clk(clk),
    .tm(tm), .sel_short(sel_short), .sel_pos(sel_pos), .sel_neg(sel_neg),
    .outp(outp), .outn(outn)
);
```

benches/model/jh_sha_model_tb.sv is such a testbench. The model is compiled with Icarus Verilog 13 (`iverilog -g2012`).
