`timescale 1ns / 1ps

module jh_sequencer_tb;

    // SETTINGS
    localparam int  STEP_CYCLES     = 8;
    localparam int  CYCLE_LIMIT     = 1000;
    localparam int  NEVER           = 1_000_000;   // fall number that no run reaches
    localparam int  PRINT_LIMIT     = 20;

    localparam real HALF_PERIOD     = 25.0;        // 20 MHz, 50 % duty (ns)
    localparam real ENABLE_DELAY    = 10.0;        // TEST_EN and the RST_N release move with CLK low (ns)
    localparam real RESET_DELAY     = 30.0;        // RST_N is asserted with CLK high (ns)
    localparam real READ_DELAY      = 22.0;        // tester's read point into hold (ns)

    localparam real VREFP           = 0.85;
    localparam real VREFN           = 0.35;
    localparam real VCM             = 0.6;
    localparam real INPUT_LEVEL     = 0.1;         // differential input in normal operation (V)
    localparam real OFFSET          = 3e-3;
    localparam real GAIN            = 0.9995;
    localparam real TESTER_SPAN     = 0.5;         // POS minus NEG as the tester takes it (V)
    localparam real LEVEL_TOLERANCE = 1e-6;        // settling leaves about 0.15 uV at 22 ns
    localparam real GAIN_TOLERANCE  = 1e-5;

    // Controls as {TM, SEL_SHORT, SEL_POS, SEL_NEG, TEST_DONE}
    localparam logic [4:0] IDLE  = 5'b00000;
    localparam logic [4:0] SHORT = 5'b11000;
    localparam logic [4:0] POS   = 5'b10100;
    localparam logic [4:0] NEG   = 5'b10010;
    localparam logic [4:0] DONE  = 5'b00001;

    // TOP
    logic CLK     = 1'b1;
    logic RST_N   = 1'b1;
    logic TEST_EN = 1'b0;
    logic TM;
    logic SEL_SHORT;
    logic SEL_POS;
    logic SEL_NEG;
    logic TEST_DONE;
    logic [4:0] controls;

    real inp;
    real inn;
    real vcm   = VCM;
    real vrefp = VREFP;
    real vrefn = VREFN;
    real outp;
    real outn;

    assign controls = {TM, SEL_SHORT, SEL_POS, SEL_NEG, TEST_DONE};

    jh_sequencer #(
        .STEP_CYCLES(STEP_CYCLES)
    ) sequencer (
        .CLK(CLK),
        .RST_N(RST_N),
        .TEST_EN(TEST_EN),
        .TM(TM),
        .SEL_SHORT(SEL_SHORT),
        .SEL_POS(SEL_POS),
        .SEL_NEG(SEL_NEG),
        .TEST_DONE(TEST_DONE)
    );

    jh_sha_model #(
        .OFFSET(OFFSET),
        .GAIN(GAIN),
        .NOISE_RMS(0.0)
    ) sha (
        .inp(inp),
        .inn(inn),
        .vcm(vcm),
        .vrefp(vrefp),
        .vrefn(vrefn),
        .clk(CLK),
        .tm(TM),
        .sel_short(SEL_SHORT),
        .sel_pos(SEL_POS),
        .sel_neg(SEL_NEG),
        .outp(outp),
        .outn(outn)
    );

    // CLOCK
    int      falls     = 0;
    realtime last_fall = -1.0;

    initial begin
        forever begin
            #(HALF_PERIOD) CLK = 1'b0;
            falls++;
            last_fall = $realtime;
            if (falls > CYCLE_LIMIT) begin
                fail("cycle limit reached");
                report();
            end
            #(HALF_PERIOD) CLK = 1'b1;
        end
    end

    // FAILURE COUNT
    int failures = 0;

    function automatic void fail(string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %0.1f ns, fall %0d: %s", $realtime, falls, message);
    endfunction

    task automatic report();
        $display("failures = %0d", failures);
        $finish;
    endtask

    // INPUT
    // The model takes the input slope from its last two values, so the input is written a
    // second time with the same difference to leave it a slope of zero.
    initial begin
        #1;
        inp = VCM + INPUT_LEVEL / 2.0;
        inn = VCM - INPUT_LEVEL / 2.0;
        #1;
        inp = VCM + 0.01 + INPUT_LEVEL / 2.0;
        inn = VCM + 0.01 - INPUT_LEVEL / 2.0;
    end

    // STIMULUS PLAN
    // Entries are indexed by fall number. An X leaves TEST_EN as it is.
    logic enable_plan [0:CYCLE_LIMIT + 1];
    bit   assert_plan [0:CYCLE_LIMIT + 1];
    bit   release_plan[0:CYCLE_LIMIT + 1];

    initial begin
        for (int fall = 0; fall <= CYCLE_LIMIT + 1; fall++) begin
            enable_plan[fall]  = 1'bx;
            assert_plan[fall]  = 1'b0;
            release_plan[fall] = 1'b0;
        end
    end

    always @(negedge CLK) begin : stimulus
        int fall;
        fall = falls;
        #(ENABLE_DELAY);
        if (enable_plan[fall] !== 1'bx)
            TEST_EN = enable_plan[fall];
        if (release_plan[fall])
            RST_N = 1'b1;
        #(RESET_DELAY - ENABLE_DELAY);
        if (assert_plan[fall])
            RST_N = 1'b0;
    end

    // Raise TEST_EN after fall first and lower it width falls later, or never for width 0
    task automatic plan_enable(input int first, input int width);
        enable_plan[first] = 1'b1;
        if (width > 0)
            enable_plan[first + width] = 1'b0;
    endtask

    task automatic plan_reset(input int first, input int width);
        assert_plan[first]          = 1'b1;
        release_plan[first + width] = 1'b1;
    endtask

    // EXPECTED CONTROLS
    // A request raised after fall n is taken on fall n + 2: two rising edges through the
    // synchroniser, then the next falling edge. A reset after fall cut clears everything.
    int   plan_start       = NEVER;
    bit   plan_done_before = 1'b0;
    int   plan_cut         = NEVER;
    real  tester_level[3];
    bit   tester_taken[3];

    task automatic expect_sequence(input int start, input bit done_before, input int cut);
        plan_start       = start;
        plan_done_before = done_before;
        plan_cut         = cut;
        for (int step = 0; step < 3; step++)
            tester_taken[step] = 1'b0;
    endtask

    function automatic logic [4:0] expected_controls(input int fall);
        int step;
        if (fall > plan_cut)
            return IDLE;
        step = fall - plan_start;
        if (step < 0)
            return plan_done_before ? DONE : IDLE;
        if (step < STEP_CYCLES)
            return SHORT;
        if (step < 2 * STEP_CYCLES)
            return POS;
        if (step < 3 * STEP_CYCLES)
            return NEG;
        return DONE;
    endfunction

    // The model latches the controls at the rising edge, so the hold that starts at a fall
    // shows the selection made at the fall before.
    function automatic real expected_level(input logic [4:0] selection);
        real level;
        case (selection)
            SHORT:   level = 0.0;
            POS:     level = (VREFP - VREFN) / 2.0;
            NEG:     level = -(VREFP - VREFN) / 2.0;
            default: level = INPUT_LEVEL;
        endcase
        return OFFSET + GAIN * level;
    endfunction

    // CHECKS AT EVERY FALL
    int  checked = 0;

    task automatic wait_fall(input int fall);
        if (falls > fall)
            fail($sformatf("bench fell behind, fall %0d already past", fall));
        while (falls < fall)
            @(negedge CLK);
    endtask

    task automatic check_until(input int last);
        logic [4:0] seen;
        logic [4:0] wanted;
        real        held;
        real        target;
        int         step;

        for (int fall = checked + 1; fall <= last; fall++) begin
            wait_fall(fall);
            #1;
            seen   = controls;
            wanted = expected_controls(fall);
            if (seen !== wanted)
                fail($sformatf("controls %b, expected %b (TM SEL_SHORT SEL_POS SEL_NEG TEST_DONE)",
                               seen, wanted));

            #(READ_DELAY - 1.0);
            held   = outp - outn;
            target = expected_level(expected_controls(fall - 1));
            if (held != held)
                fail("held output is NaN");
            else if (held - target > LEVEL_TOLERANCE || target - held > LEVEL_TOLERANCE)
                fail($sformatf("held %0.6f mV, expected %0.6f mV", held * 1e3, target * 1e3));

            step = fall - plan_start;
            if (step > 0 && step <= 3 * STEP_CYCLES && step % STEP_CYCLES == 0) begin
                tester_level[step / STEP_CYCLES - 1] = held;
                tester_taken[step / STEP_CYCLES - 1] = 1'b1;
            end
            checked = fall;
        end
    endtask

    // Offset and gain as the tester takes them, from the last sample of each step
    task automatic check_tester(input string label);
        real offset;
        real gain;

        if (!(tester_taken[0] && tester_taken[1] && tester_taken[2])) begin
            fail($sformatf("case %s: tester samples missing", label));
        end else begin
            offset = tester_level[0];
            gain   = (tester_level[1] - tester_level[2]) / TESTER_SPAN;
            if (offset - OFFSET > LEVEL_TOLERANCE || OFFSET - offset > LEVEL_TOLERANCE)
                fail($sformatf("case %s: tester offset %0.6f mV, expected %0.6f mV",
                               label, offset * 1e3, OFFSET * 1e3));
            if (gain - GAIN > GAIN_TOLERANCE || GAIN - gain > GAIN_TOLERANCE)
                fail($sformatf("case %s: tester gain %0.7f, expected %0.7f", label, gain, GAIN));
            $display("case %s: SHORT %0.4f mV, POS %0.4f mV, NEG %0.4f mV, offset %0.4f mV, gain %0.6f",
                     label, tester_level[0] * 1e3, tester_level[1] * 1e3, tester_level[2] * 1e3,
                     offset * 1e3, gain);
        end
    endtask

    // MONITORS
    // Outside a reset, a control may move only in the time step of a falling edge.
    realtime last_reset = -1.0;
    bit      reset_seen = 1'b0;

    always @(negedge RST_N) begin
        last_reset = $realtime;
        reset_seen = 1'b1;
        #1;
        if (controls !== IDLE)
            fail($sformatf("controls %b 1 ns after RST_N fell", controls));
    end

    always @(controls) begin : moves
        bit by_reset;
        bit by_fall;
        by_reset = RST_N === 1'b0 && $realtime == last_reset;
        by_fall  = RST_N === 1'b1 && CLK === 1'b0 && $realtime == last_fall;
        if (!by_reset && !by_fall)
            fail($sformatf("controls moved to %b away from a falling edge (CLK %b)", controls, CLK));
    end

    // Polled between edges, and counted once for every spell of a bad state
    bit was_bad = 1'b0;

    initial begin
        logic [4:0] now;
        bit         bad;
        #0.5;
        forever begin
            now = controls;
            bad = 1'b0;
            if (reset_seen && $isunknown(now)) begin
                bad = 1'b1;
                if (!was_bad)
                    fail($sformatf("controls unknown (%b)", now));
            end else if (reset_seen) begin
                if (now[3] + now[2] + now[1] > 1) begin
                    bad = 1'b1;
                    if (!was_bad)
                        fail($sformatf("more than one SEL high (%b)", now));
                end
                if (now[3:1] != 3'b000 && !now[4]) begin
                    bad = 1'b1;
                    if (!was_bad)
                        fail($sformatf("SEL high with TM low (%b)", now));
                end
                if (now[4] && now[0]) begin
                    bad = 1'b1;
                    if (!was_bad)
                        fail($sformatf("TM and TEST_DONE both high (%b)", now));
                end
            end
            was_bad = bad;
            #1;
        end
    end

    // CASES
    initial begin
        int first;
        int start;

        // Power-on reset, released with CLK low
        #5 RST_N = 1'b0;
        plan_reset(0, 2);
        expect_sequence(NEVER, 1'b0, NEVER);
        check_until(4);

        // (a) TEST_EN held high from fall 5 on: one sequence, then TEST_DONE stays high
        // while TEST_EN stays high and after it falls
        first = 5;
        start = first + 2;
        plan_enable(first, start + 3 * STEP_CYCLES + 8 - first);
        expect_sequence(start, 1'b0, NEVER);
        check_until(start + 3 * STEP_CYCLES + 14);
        check_tester("a");

        // (b) TEST_EN pulsed for three clocks after a reset while idle: the same sequence
        first = checked + 1;
        plan_reset(first, 2);
        expect_sequence(NEVER, 1'b1, first);
        check_until(first + 4);
        first = checked + 1;
        start = first + 2;
        plan_enable(first, 3);
        expect_sequence(start, 1'b0, NEVER);
        check_until(start + 3 * STEP_CYCLES + 6);
        check_tester("b");

        // (c) A second request, one clock wide: TEST_DONE falls when it is taken and rises
        // again at the end
        first = checked + 1;
        start = first + 2;
        plan_enable(first, 1);
        expect_sequence(start, 1'b1, NEVER);
        check_until(start + 3 * STEP_CYCLES + 6);
        check_tester("c");

        // (e) Requests while a sequence runs are ignored. The first meets the positive
        // step. The second is taken by the synchroniser for the fall that ends the
        // sequence, where TM is still high, so it is lost as well.
        first = checked + 1;
        start = first + 2;
        plan_enable(first, 2);
        plan_enable(start + STEP_CYCLES + 4, 2);
        plan_enable(start + 3 * STEP_CYCLES - 2, 1);
        expect_sequence(start, 1'b1, NEVER);
        check_until(start + 3 * STEP_CYCLES + 10);
        check_tester("e");

        // (d) RST_N asserted with CLK high in the positive step of a pulsed request:
        // everything low at once and no sequence after the release
        first = checked + 1;
        start = first + 2;
        plan_enable(first, 2);
        plan_reset(start + STEP_CYCLES + 4, 3);
        expect_sequence(start, 1'b1, start + STEP_CYCLES + 4);
        check_until(start + 4 * STEP_CYCLES + 12);

        // The same with TEST_EN held high through the reset, which is no new rise
        first = checked + 1;
        start = first + 2;
        plan_enable(first, 0);
        plan_reset(start + 10, 3);
        expect_sequence(start, 1'b0, start + 10);
        check_until(start + 4 * STEP_CYCLES);

        // Only a new rise of TEST_EN starts a sequence
        enable_plan[checked + 1] = 1'b0;
        first = checked + 4;
        start = first + 2;
        plan_enable(first, 2);
        expect_sequence(start, 1'b0, NEVER);
        check_until(start + 3 * STEP_CYCLES + 4);
        check_tester("d");

        // (f) A request is a rise of TEST_EN after a rising CLK edge has sampled it low
        // since the release of RST_N. A rise in the first clock after the release, before
        // any rising edge, is therefore no request: the synchroniser left reset high and
        // never sees TEST_EN low, and no sequence starts.
        first = checked + 1;
        plan_reset(first, 2);
        plan_enable(first + 2, 3);
        expect_sequence(NEVER, 1'b1, first);
        check_until(first + 2 + 3 + 8);

        // (g) The same reset with TEST_EN low at the release and raised one clock later,
        // after one rising edge has sampled it low: the sequence starts two falls later.
        first = checked + 1;
        start = first + 3 + 2;
        plan_reset(first, 2);
        plan_enable(first + 3, 2);
        expect_sequence(NEVER, 1'b0, first);
        check_until(first + 3);
        expect_sequence(start, 1'b0, NEVER);
        check_until(start + 3 * STEP_CYCLES + 6);
        check_tester("g");

        report();
    end

endmodule
