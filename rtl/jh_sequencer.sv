// Test sequencer that steps the sample-and-hold through its short, positive and negative test levels.
module jh_sequencer #(
    parameter int STEP_CYCLES = 8
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST_EN,
    output logic TM,
    output logic SEL_SHORT,
    output logic SEL_POS,
    output logic SEL_NEG,
    output logic TEST_DONE
);

    localparam int COUNT_BITS = $clog2(STEP_CYCLES + 1);
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(STEP_CYCLES - 1);

    // REQUEST SYNCHRONISER
    logic enable_meta;
    logic enable_sync;
    logic enable_last;
    logic request;

    // Reset to high, so a TEST_EN held high through RST_N is not taken for a new request
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            enable_meta <= 1'b1;
            enable_sync <= 1'b1;
            enable_last <= 1'b1;
        end else begin
            enable_meta <= TEST_EN;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
        end
    end

    // High for one clock period, from one rising edge to the next, so the falling-edge
    // steps below see each request exactly once.
    assign request = enable_sync & ~enable_last;

    // STEPS
    // The selections are one-hot flip-flops that drive the pins directly, so no decoder
    // can glitch between two steps. A request during a sequence is ignored.
    logic [COUNT_BITS-1:0] count;
    logic                  last_sample;

    assign last_sample = (count == LAST_COUNT);

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            TM        <= 1'b0;
            SEL_SHORT <= 1'b0;
            SEL_POS   <= 1'b0;
            SEL_NEG   <= 1'b0;
            TEST_DONE <= 1'b0;
            count     <= '0;
        end else if (!TM) begin
            if (request) begin
                TM        <= 1'b1;
                SEL_SHORT <= 1'b1;
                TEST_DONE <= 1'b0;
                count     <= '0;
            end
        end else if (!last_sample) begin
            count <= count + 1'b1;
        end else begin
            count     <= '0;
            SEL_SHORT <= 1'b0;
            SEL_POS   <= SEL_SHORT;
            SEL_NEG   <= SEL_POS;
            if (SEL_NEG) begin
                TM        <= 1'b0;
                TEST_DONE <= 1'b1;
            end
        end
    end

endmodule
