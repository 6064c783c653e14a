// Coherent record of the real-number model, read where the next stage reads the transistors.
`timescale 1ps / 1fs

module jh_sha_model_tb #(
    parameter int  POINTS   = 64,
    parameter int  CYCLES   = 31,
    parameter int  WAKE_UP  = 16,       // samples before the record, as in the SFDR deck
    parameter bit  NOISE_ON = 1'b0
);

    // Fitted at the corner by the model bench
    `include "model_parameters.svh"

    localparam real SAMPLE_RATE = 20.0e6;
    localparam real AMPLITUDE   = 0.4456;    // differential peak, -1 dBFS
    localparam real INPUT_STEP  = 50.0e-12;  // input update spacing (s)
    localparam real PI          = 3.14159265358979323846;

    real inp = 0.6;
    real inn = 0.6;
    real outp;
    real outn;
    logic clk = 1'b0;

    jh_sha_model #(
        .OFFSET         (OFFSET),
        .GAIN           (GAIN),
        .NONLINEAR_2    (NONLINEAR_2),
        .NONLINEAR_3    (NONLINEAR_3),
        .NONLINEAR_4    (NONLINEAR_4),
        .NONLINEAR_5    (NONLINEAR_5),
        .PREVIOUS_1     (PREVIOUS_1),
        .PREVIOUS_2     (PREVIOUS_2),
        .STEP_3         (STEP_3),
        .SLOPE_1        (SLOPE_1),
        .SLOPE_LEVEL_2  (SLOPE_LEVEL_2),
        .SLOPE_3        (SLOPE_3),
        .START_SLOPE    (START_SLOPE),
        .HOLD_DELAY     (HOLD_DELAY),
        .SETTLE_TAU     (SETTLE_TAU),
        .SLEW_RATE      (SLEW_RATE),
        .NOISE_RMS      (NOISE_ON ? NOISE_RMS : 0.0),
        .NOISE_SEED     (7)
    ) dut (
        .inp(inp), .inn(inn), .vcm(0.6), .vrefp(0.85), .vrefn(0.35),
        .clk(clk), .tm(1'b0), .sel_short(1'b0), .sel_pos(1'b0), .sel_neg(1'b0),
        .outp(outp), .outn(outn)
    );

    // CLOCK
    // Mid-points of the deck's edges: high from 5.1 ns to 30.1 ns of every 50 ns
    initial begin
        #5100;
        forever begin
            clk = 1'b1;
            #25000;
            clk = 1'b0;
            #25000;
        end
    end

    // INPUT
    // Updated half a step off the clock grid, so a sampling edge never races an update
    real frequency;
    initial begin
        real now;
        frequency = SAMPLE_RATE * CYCLES / POINTS;
        #(INPUT_STEP * 0.5e12);
        forever begin
            now = $realtime * 1.0e-12;
            inp = 0.6 + AMPLITUDE / 2.0 * $sin(2.0 * PI * frequency * now);
            inn = 0.6 - AMPLITUDE / 2.0 * $sin(2.0 * PI * frequency * now);
            #(INPUT_STEP * 1.0e12);
        end
    end

    // RECORD
    // Sample k is read 22 ns into hold 16 + k, 10 ps after the model's update there
    initial begin
        int file;
        file = $fopen("model_record.txt", "w");
        if (file == 0) begin
            $display("model_record.txt: cannot open");
            $fatal(1);
        end
        #(52100 + 50000 * WAKE_UP + 10);
        for (int k = 0; k < POINTS; k++) begin
            if (outp != outp || outn != outn) begin
                $display("sample %0d is not a number", k);
                $fatal(1);
            end
            $fdisplay(file, "%.12e", outp - outn);
            #50000;
        end
        $fclose(file);
        $display("record_points = %0d", POINTS);
        $finish;
    end

endmodule
