// Written by tests/cases/model_fit/make_cases.tcl
localparam real OFFSET = 0.0;
localparam real GAIN = 1.0;
localparam real NONLINEAR_2 = 0.0;
localparam real NONLINEAR_3 = 1.0e-3;
localparam real NONLINEAR_4 = 0.0;
localparam real NONLINEAR_5 = 0.0;
localparam real PREVIOUS_1 = 0.0;
localparam real PREVIOUS_2 = 0.0;
localparam real STEP_3 = -6.0e-5;
localparam real SLOPE_1 = 0.0;
localparam real SLOPE_LEVEL_2 = 0.0;
localparam real SLOPE_3 = 0.0;
localparam real START_SLOPE = 0.0;
localparam real HOLD_DELAY = 0.3e-9;
localparam real SETTLE_TAU = 0.5e-9;
localparam real SLEW_RATE = 0.5e9;
localparam real NOISE_RMS = 0.0;
