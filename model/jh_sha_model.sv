// Real-number model of the Jiahold sample-and-hold, the held differential output against its input and controls.
`timescale 1ps / 1fs

module jh_sha_model #(
    // SAMPLING SWITCH
    parameter real  SAMPLE_DELAY    = 0.2e-9,   // clock fall to the bottom-plate sampling edge (s)
    parameter real  TRACK_TAU       = 170e-12,  // source, S1 and Cs time constant at zero input (s)
    parameter real  TRACK_TAU_1     = 0.0,      // its first-order change with the input (s/V)
    parameter real  TRACK_TAU_2     = 0.0,      // its second-order change with the input (s/V^2)

    // HOLD PATH, STATIC
    parameter real  OFFSET          = 0.0,      // differential output at zero input (V)
    parameter real  GAIN            = 1.0,      // closed-loop gain, gain error included
    parameter real  NONLINEAR_2     = 0.0,      // output terms in u^2 to u^5 (V^-1 to V^-4)
    parameter real  NONLINEAR_3     = 0.0,
    parameter real  NONLINEAR_4     = 0.0,
    parameter real  NONLINEAR_5     = 0.0,

    // HOLD PATH, DYNAMIC
    parameter real  HOLD_DELAY      = 0.3e-9,   // clock fall to the start of the output's move (s)
    parameter real  SETTLE_TAU      = 1.5e-9,   // closed-loop time constant (s)
    parameter real  SLEW_RATE       = 0.5e9,    // differential slew rate (V/s)
    parameter real  UPDATE_STEP     = 0.1e-9,  // output event spacing during the move (s)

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

    function automatic real tracked_input();
        real u;
        u = input_now;
        return u - (TRACK_TAU + TRACK_TAU_1 * u + TRACK_TAU_2 * u * u) * input_slope();
    endfunction

    // HOLD PATH
    function automatic real held_target(input real u);
        return OFFSET + GAIN * u + NONLINEAR_2 * u ** 2 + NONLINEAR_3 * u ** 3
               + NONLINEAR_4 * u ** 4 + NONLINEAR_5 * u ** 5;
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
        sample = test_mode ? divider_level() : tracked_input();
        target = held_target(sample);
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
