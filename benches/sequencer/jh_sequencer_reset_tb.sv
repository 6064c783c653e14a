`timescale 1ns / 1ps

module jh_sequencer_reset_tb;

    // SETTINGS
    // The sequencer is taken with its own STEP_CYCLES, so that the routed netlist, which has
    // no parameter, runs the same bench.
    localparam int  RUNS        = 5;
    localparam int  CYCLE_LIMIT = 600;
    localparam int  DONE_LIMIT  = 200;                   // falls from the release to TEST_DONE, above 3 x 64
    localparam real HALF_PERIOD = 25.0;                  // 20 MHz, 50 % duty (ns)

    // REFERENCE CLOCK
    // Every run that has a clock takes this one, and the outputs of every run are sampled
    // 1 ns after each of its edges.
    logic reference = 1'b1;
    int   edges     = 0;

    initial begin
        forever begin
            #(HALF_PERIOD) reference = ~reference;
            edges++;
        end
    end

    // RUNS
    bit   [RUNS-1:0]   clock_on = '0;
    logic [RUNS-1:0]   clock_idle = 'x;                 // CLK's level before clock_on
    logic [RUNS-1:0]   reset_n;
    logic [RUNS-1:0]   test_enable;
    logic [5*RUNS-1:0] outputs;

    for (genvar run = 0; run < RUNS; run++) begin : runs
        logic clock;
        logic tm;
        logic sel_short;
        logic sel_pos;
        logic sel_neg;
        logic test_done;

        assign clock = clock_on[run] ? reference : clock_idle[run];
        assign outputs[5*run +: 5] = {tm, sel_short, sel_pos, sel_neg, test_done};

        jh_sequencer sequencer (
            .CLK(clock),
            .RST_N(reset_n[run]),
            .TEST_EN(test_enable[run]),
            .TM(tm),
            .SEL_SHORT(sel_short),
            .SEL_POS(sel_pos),
            .SEL_NEG(sel_neg),
            .TEST_DONE(test_done)
        );
    end

    // SAMPLING
    bit      [RUNS-1:0] watching = '0;
    bit      [RUNS-1:0] finished = '0;
    int                 samples [RUNS];
    int                 unknown [RUNS];
    realtime            done_at [RUNS];
    string              title   [RUNS];

    initial begin
        for (int run = 0; run < RUNS; run++) begin
            samples[run] = 0;
            unknown[run] = 0;
            done_at[run] = -1.0;
        end
    end

    // Copied into a vector first, because $isunknown on a concatenation is not reliable in Icarus
    task automatic sample(input int run);
        logic [4:0] value;
        value = outputs[5*run +: 5];
        samples[run]++;
        if ($isunknown(value)) begin
            unknown[run]++;
            $display("unknown output at %0.1f ns in run %0d: %b (TM SEL_SHORT SEL_POS SEL_NEG TEST_DONE)",
                     $realtime, run, value);
        end
    endtask

    initial begin
        #1;
        forever begin
            for (int run = 0; run < RUNS; run++)
                if (watching[run] && !finished[run])
                    sample(run);
            #(HALF_PERIOD);
        end
    end

    task automatic assert_reset(input int run);
        reset_n[run]  = 1'b0;
        watching[run] = 1'b1;
        #1 sample(run);
    endtask

    // Wait for TEST_DONE, then watch two more clock periods
    task automatic complete(input int run);
        for (int fall = 0; fall < DONE_LIMIT && outputs[5*run] !== 1'b1; fall++)
            @(negedge reference);
        if (outputs[5*run] === 1'b1)
            done_at[run] = $realtime;
        repeat (4) @(reference);
        finished[run] = 1'b1;
    endtask

    // TEST_EN may be unknown during reset, and is driven to a known level from the release on,
    // as a tester drives it.

    // RST_N, CLK and TEST_EN at X from the start
    initial begin
        title[0]       = "RST_N from X, CLK and TEST_EN at X during reset";
        reset_n[0]     = 1'bx;
        test_enable[0] = 1'bx;
        #40  assert_reset(0);
        #69  clock_on[0] = 1'b1;
        #26  reset_n[0] = 1'b1;
        test_enable[0] = 1'b0;
        #300 test_enable[0] = 1'b1;
        complete(0);
    end

    // Clock running and TEST_EN toggling every three clocks from the start
    initial begin
        title[1]       = "RST_N from 1, CLK running, TEST_EN toggling";
        clock_on[1]    = 1'b1;
        reset_n[1]     = 1'b1;
        test_enable[1] = 1'b0;
        #160 assert_reset(1);
        #224 reset_n[1] = 1'b1;
        complete(1);
    end

    initial begin
        #35;
        while (!finished[1]) begin
            test_enable[1] = ~test_enable[1];
            #(6 * HALF_PERIOD);
        end
    end

    // Reset asserted with CLK at X and TEST_EN high, TEST_EN then at X until the release
    initial begin
        title[2]       = "RST_N from 1, CLK at X, TEST_EN high then X";
        reset_n[2]     = 1'b1;
        test_enable[2] = 1'b1;
        #30  assert_reset(2);
        #29  test_enable[2] = 1'bx;
        #150 clock_on[2] = 1'b1;
        #75  reset_n[2] = 1'b1;
        test_enable[2] = 1'b0;
        #300 test_enable[2] = 1'b1;
        complete(2);
    end

    // RST_N from X with CLK running and TEST_EN at X until the release
    initial begin
        title[3]       = "RST_N from X, CLK running, TEST_EN at X";
        clock_on[3]    = 1'b1;
        reset_n[3]     = 1'bx;
        test_enable[3] = 1'bx;
        #60  assert_reset(3);
        #124 reset_n[3] = 1'b1;
        test_enable[3] = 1'b0;
        #200 test_enable[3] = 1'b1;
        complete(3);
    end

    // CLK held high through the whole reset and started after the release with a falling
    // edge, so that the falling-edge steps see the synchroniser before any rising edge has
    // clocked it: a stage that the reset does not set is still unknown there. CLK is at a
    // known level at the release, since the kit's flip-flop model makes any flip-flop whose
    // D differs from its reset value unknown when its reset is released with CLK at X.
    initial begin
        title[4]       = "RST_N from X, CLK high until after release, first edge falling";
        clock_idle[4]  = 1'b1;
        reset_n[4]     = 1'bx;
        test_enable[4] = 1'bx;
        #20  assert_reset(4);
        #80  reset_n[4] = 1'b1;
        test_enable[4] = 1'b0;
        #30  clock_on[4] = 1'b1;                        // at 130 ns, where the reference is low
        #300 test_enable[4] = 1'b1;
        complete(4);
    end

    // SUMMARY
    // A run whose sequence never finished has not shown its outputs through one sequence, so
    // a count of zero is withheld and the run fails. Unknown outputs already seen are a
    // finding either way, so a count above zero is always printed.
    initial begin
        int total;
        bit complete_runs;

        wait (&finished || edges >= 2 * CYCLE_LIMIT);
        #1;
        total         = 0;
        complete_runs = 1'b1;
        for (int run = 0; run < RUNS; run++) begin
            if (!finished[run] || done_at[run] < 0.0) begin
                complete_runs = 1'b0;
                $display("ERROR run %0d (%s): no complete sequence after release", run, title[run]);
            end else begin
                $display("run %0d (%s): %0d samples, %0d unknown, TEST_DONE at %0.1f ns",
                         run, title[run], samples[run], unknown[run], done_at[run]);
            end
            total += unknown[run];
        end
        if (complete_runs || total > 0)
            $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
