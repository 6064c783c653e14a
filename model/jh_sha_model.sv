// Real-number model of the Jiahold sample-and-hold, the held differential output against its input and controls.
`timescale 1ps / 1fs

module jh_sha_model #(
    // SAMPLING
    parameter real  SAMPLE_DELAY    = 0.2e-9,   // clock fall to the bottom-plate sampling edge (s)

    // HELD VALUE, STATIC
    parameter real  OFFSET          = 0.0,      // differential output at zero input (V)
    parameter real  GAIN            = 1.0,      // closed-loop gain, gain error included
    parameter real  NONLINEAR_2     = 0.0,      // output terms in u^2 to u^5 (V^-1 to V^-4)
    parameter real  NONLINEAR_3     = 0.0,
    parameter real  NONLINEAR_4     = 0.0,
    parameter real  NONLINEAR_5     = 0.0,

    // HELD VALUE, MEMORY
    parameter real  PREVIOUS_1      = 0.0,      // terms in the last sampled level and the one before
    parameter real  PREVIOUS_2      = 0.0,
    parameter real  STEP_3          = 0.0,      // term in the cube of the step from the last (V^-2)

    // HELD VALUE, SLOPE AT THE SAMPLING EDGE
    parameter real  SLOPE_1         = -170e-12, // term in the slope (s)
    parameter real  SLOPE_LEVEL_2   = 0.0,      // slope times level squared (s/V^2)
    parameter real  SLOPE_3         = 0.0,      // slope cubed (s^3/V^2)
    parameter real  START_SLOPE     = 0.0,      // slope times the track-start level and step (s/V^2)

    // HOLD PATH, DYNAMIC
    parameter real  HOLD_DELAY      = 0.3e-9,   // clock fall to the start of the output's move (s)
    parameter real  SETTLE_TAU      = 1.5e-9,   // closed-loop time constant (s)
    parameter real  SLEW_RATE       = 0.5e9,    // differential slew rate (V/s)
    parameter real  UPDATE_STEP     = 0.1e-9,   // output event spacing during the move (s)

    // NOISE
    parameter real  NOISE_RMS       = 0.0,      // sampled plus hold-phase output noise (V rms)
    parameter int   NOISE_SEED      = 1
) (
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    input  real  vrefp,
    input  real  vrefn,
    input  logic clk,
    input  logic tm,
    input  logic sel_short,
    input  logic sel_pos,
    input  logic sel_neg,
    output real  outp,
    output real  outn
);

    // INPUT SLOPE
    // The input is a stepped real, so its slope is taken from its last two values.
    real input_now   = 0.0;
    real input_prior = 0.0;
    real time_now    = 0.0;
    real time_prior  = -1.0;

    always @(inp, inn) begin
        input_prior = input_now;
        time_prior  = time_now;
        input_now   = inp - inn;
        time_now    = $realtime * 1e-12;
    end

    // An input that has not moved for longer than its last step is taken as still.
    function automatic real input_slope();
        real now;
        now = $realtime * 1e-12;
        if (time_now <= time_prior || now - time_now > time_now - time_prior)
            return 0.0;
        return (input_now - input_prior) / (time_now - time_prior);
    endfunction

    // MODE
    // jh_clkgen latches the controls while the clock is low, so a track phase uses the
    // selection present at its rising edge.
    logic test_mode = 1'b0;
    logic [2:0] selection = 3'b000;

    always @(posedge clk) begin
        test_mode <= tm;
        selection <= {sel_short, sel_pos, sel_neg};
    end

    // SAMPLED VALUE
    function automatic real divider_level();
        real span;
        span = vrefp - vrefn;
        case (selection)
            3'b010:  return span / 2.0;
            3'b001:  return -span / 2.0;
            default: return 0.0;
        endcase
    endfunction

    // The input is taken on to the sampling instant along its last slope.
    function automatic real input_level(input real slope);
        return input_now + slope * ($realtime * 1e-12 - time_now);
    endfunction

    // HELD VALUE
    // Static transfer, memory of the last two samples and of the step that the track phase
    // starts with, and the error of the sampling edge that follows the input slope
    real previous_1  = 0.0;  // sampled levels of the last two holds
    real previous_2  = 0.0;
    real start_level = 0.0;  // input level at the clk rise

    always @(posedge clk)
        start_level = input_level(input_slope());

    function automatic real held_target(input real u, input real s);
        real step;
        real start_step;
        step       = u - previous_1;
        start_step = start_level - previous_1;
        return OFFSET + GAIN * u + NONLINEAR_2 * u ** 2 + NONLINEAR_3 * u ** 3
               + NONLINEAR_4 * u ** 4 + NONLINEAR_5 * u ** 5
               + PREVIOUS_1 * previous_1 + PREVIOUS_2 * previous_2 + STEP_3 * step ** 3
               + SLOPE_1 * s + SLOPE_LEVEL_2 * s * u ** 2 + SLOPE_3 * s ** 3
               + START_SLOPE * s * start_level * start_step;
    endfunction

    // Slew at SLEW_RATE until the distance left is SLEW_RATE * SETTLE_TAU, then settle
    // exponentially, so the slope is continuous where the two meet.
    function automatic real settled(input real target, input real elapsed);
        real knee;
        real slew_time;
        knee = SLEW_RATE * SETTLE_TAU;
        if (elapsed <= 0.0)
            return 0.0;
        if ((target < 0.0 ? -target : target) <= knee)
            return target * (1.0 - $exp(-elapsed / SETTLE_TAU));
        slew_time = ((target < 0.0 ? -target : target) - knee) / SLEW_RATE;
        if (elapsed <= slew_time)
            return (target > 0.0 ? 1.0 : -1.0) * SLEW_RATE * elapsed;
        return target - (target > 0.0 ? 1.0 : -1.0) * knee
               * $exp(-(elapsed - slew_time) / SETTLE_TAU);
    endfunction

    // OUTPUT
    // S4 shorts the outputs during track, so every hold starts from zero.
    real differential = 0.0;
    real target       = 0.0;
    real sample       = 0.0;
    real slope        = 0.0;
    int  seed         = NOISE_SEED;
    int  hold_count   = 0;

    assign outp = vcm + differential / 2.0;
    assign outn = vcm - differential / 2.0;

    always @(posedge clk) begin
        hold_count   = hold_count + 1;
        differential = 0.0;
    end

    always @(negedge clk) begin : hold
        int  this_hold;
        real start;
        this_hold = hold_count;

        #(SAMPLE_DELAY * 1e12);
        slope  = test_mode ? 0.0 : input_slope();
        sample = test_mode ? divider_level() : input_level(slope);
        if (test_mode)
            start_level = sample;
        target = held_target(sample, slope);
        previous_2 = previous_1;
        previous_1 = sample;
        if (NOISE_RMS > 0.0)
            target = target + NOISE_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;

        #((HOLD_DELAY - SAMPLE_DELAY) * 1e12);
        start = $realtime * 1e-12;
        while (clk === 1'b0 && hold_count == this_hold) begin
            differential = settled(target, $realtime * 1e-12 - start);
            #(UPDATE_STEP * 1e12);
        end
    end

endmodule
