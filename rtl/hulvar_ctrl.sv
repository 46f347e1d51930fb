// hulvar_ctrl holds the amplitude code, steps it in test mode and drives the thermometer lines.
`timescale 1ns/1ps

module hulvar_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [4:0]  CODE,
    input  logic        TM,
    input  logic        STEP,
    output logic [30:0] TH,
    output logic        DET_EN,
    output logic        LAST
);

    // CLOCK GATE
    logic clk_gated;

    sg13g2_lgcp_1 clock_gate (
        .CLK  (CLK),
        .GATE (EN),
        .GCLK (clk_gated)
    );

    // RESET SYNCHRONISER
    // It runs on the gated clock, so reset is released only once EN is high.
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk_gated or negedge RST_N)
        if (!RST_N) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // TM AND STEP SYNCHRONISERS
    logic [2:0] tm_pipe;    // two sync stages, then the previous value
    logic [2:0] step_pipe;

    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n) begin
            tm_pipe   <= 3'b000;
            step_pipe <= 3'b000;
        end else begin
            tm_pipe   <= {tm_pipe[1:0], TM};
            step_pipe <= {step_pipe[1:0], STEP};
        end

    logic test_mode, test_entry, step_rise;

    assign test_mode  = tm_pipe[1];
    assign test_entry = tm_pipe[1] & ~tm_pipe[2];
    assign step_rise  = step_pipe[1] & ~step_pipe[2];

    // DETECTOR START-UP WAIT
    // Counting starts at the edge that raises DET_EN. At the fastest clock (80 MHz) the first step
    // lands 200 ns later, the limit of the detector's start-up row, and earlier STEP edges are dropped.
    localparam int STARTUP_CLOCKS = 16;

    logic [4:0] wait_count;
    logic       started;

    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n)        wait_count <= '0;
        else if (!test_mode) wait_count <= '0;
        else if (!started)   wait_count <= wait_count + 5'd1;

    assign started = wait_count == 5'(STARTUP_CLOCKS);

    // CODE REGISTER
    logic [4:0] code;

    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n)                                   code <= 5'd0;
        else if (!test_mode)                            code <= CODE;
        else if (test_entry)                            code <= 5'd0;
        else if (step_rise && started && code != 5'd31) code <= code + 5'd1;

    // THERMOMETER DECODER
    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n) begin
            TH     <= '0;
            DET_EN <= 1'b0;
        end else begin
            for (int i = 0; i < 31; i++)
                TH[i] <= code > 5'(i);
            DET_EN <= test_mode;
        end

    // LAST-CODE FLAG
    // Held low on the entry edge, because the code register still holds the normal-mode code there.
    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n) LAST <= 1'b0;
        else          LAST <= test_mode & ~test_entry & (code == 5'd31);

endmodule
