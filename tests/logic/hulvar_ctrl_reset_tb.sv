`timescale 1ns/1ps

module hulvar_ctrl_reset_tb;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;         // unknown until power-up reset
    logic        en = 1'b1;
    logic [4:0]  code = 5'd0;
    logic        tm = 1'b0;
    logic        step = 1'b0;
    wire  [30:0] th;
    wire         det_en;
    wire         last;

    logic [32:0] unknown = '0;  // output bits seen as x or z
    int          samples = 0;

    hulvar_ctrl dut (
        .CLK    (clk),
        .RST_N  (rst_n),
        .EN     (en),
        .CODE   (code),
        .TM     (tm),
        .STEP   (step),
        .TH     (th),
        .DET_EN (det_en),
        .LAST   (last)
    );

    always #12.5 if (clock_on) clk = ~clk;

    task automatic sample(input string label);
        logic [32:0] outputs;
        outputs = {last, det_en, th};
        samples++;
        for (int i = 0; i < 33; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN %0t %s: output bit %0d is %b", $time, label, i, outputs[i]);
            end
    endtask

    task automatic clocks(input int count, input string label);
        repeat (count) begin
            @(posedge clk);
            #2 sample(label);
        end
    endtask

    initial begin
        // power-up reset before any clock edge
        #1 rst_n = 1'b0;
        #1 sample("reset without clock");

        clock_on = 1'b1;
        clocks(4, "reset with clock");
        rst_n = 1'b1;
        clocks(8, "after release");

        // reset asserted with the clock gated
        en = 1'b0;
        clocks(1, "power-down");
        #5 rst_n = 1'b0;
        #1 sample("reset in power-down");
        clocks(2, "reset in power-down");
        rst_n = 1'b1;
        clocks(4, "release in power-down");
        en = 1'b1;
        clocks(8, "after power-up");

        // reset asserted in test mode at code 31, with LAST high
        tm = 1'b1;
        clocks(12, "test-mode entry");
        repeat (31) begin
            step = 1'b1;
            clocks(1, "stepping");
            step = 1'b0;
            clocks(1, "stepping");
        end
        clocks(3, "code 31");
        #5 rst_n = 1'b0;
        #1 sample("reset in test mode");
        clocks(2, "reset in test mode");
        rst_n = 1'b1;
        clocks(8, "release in test mode");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
