`timescale 1ns/1ps

module hulvar_ctrl_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b1;
    logic [4:0]  code = 5'd0;
    logic        tm = 1'b0;
    logic        step = 1'b0;
    wire  [30:0] th;
    wire         det_en;
    wire         last;

    int failures = 0;
    int checks = 0;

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

    always #12.5 clk = ~clk;

    function automatic logic [30:0] thermometer(input int value);
        return {31{1'b1}} >> (31 - value);
    endfunction

    // REFERENCE MODEL
    // A clock edge counts only while EN is high. TM and STEP act two counted edges after they are
    // sampled, and the first step is taken sixteen edges after the edge that raises DET_EN.
    localparam int STARTUP_EDGES = 16;

    bit          model_valid = 1'b0;  // set by the first reset
    int          model_code;
    int          edges_in_test;       // counted edges since the entry edge
    int          edges_released;      // counted edges since reset was released
    bit [2:0]    tm_samples;          // newest in bit 0
    bit [2:0]    step_samples;
    logic [30:0] model_th;
    logic        model_det_en, model_last;

    task automatic model_reset();
        model_valid    = 1'b1;
        model_code     = 0;
        edges_in_test  = 0;
        edges_released = 0;
        tm_samples     = '0;
        step_samples   = '0;
        model_th       = '0;
        model_det_en   = 1'b0;
        model_last     = 1'b0;
    endtask

    task automatic model_edge();
        bit in_test, was_in_test, step_up;

        // the reset synchroniser takes two edges before the logic runs
        if (edges_released < 2) begin
            edges_released++;
            return;
        end

        in_test     = tm_samples[1];
        was_in_test = tm_samples[2];
        step_up     = step_samples[1] && !step_samples[2];

        model_th     = thermometer(model_code);
        model_det_en = in_test;
        model_last   = in_test && was_in_test && model_code == 31;

        if (!in_test)
            model_code = code;
        else if (!was_in_test) begin
            model_code    = 0;
            edges_in_test = 0;
        end else begin
            edges_in_test++;
            if (step_up && edges_in_test >= STARTUP_EDGES && model_code < 31)
                model_code++;
        end

        tm_samples   = {tm_samples[1:0], tm};
        step_samples = {step_samples[1:0], step};
    endtask

    task automatic compare(input string label);
        if (!model_valid)
            return;
        checks++;
        if (th !== model_th || det_en !== model_det_en || last !== model_last) begin
            failures++;
            $display("FAIL %0t %s: TH=%b DET_EN=%b LAST=%b, model TH=%b DET_EN=%b LAST=%b",
                     $time, label, th, det_en, last, model_th, model_det_en, model_last);
        end
        if (last === 1'b1 && (th !== {31{1'b1}} || det_en !== 1'b1)) begin
            failures++;
            $display("FAIL %0t %s: LAST high away from code 31 in test mode", $time, label);
        end
    endtask

    always @(negedge rst_n) begin
        model_reset();
        #1 compare("asynchronous reset");
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1 && en === 1'b1)
            model_edge();
        #1 compare("clock edge");
    end

    // EDGE AND SHAPE MONITOR
    // Outside reset, TH may only move at a CLK rising edge and must stay a thermometer code.
    realtime last_rise = -1.0;
    realtime detector_on = -1.0;
    realtime th_moved = -1.0;

    always @(posedge clk) last_rise = $realtime;
    always @(posedge det_en) detector_on = $realtime;

    always @(th) begin
        th_moved = $realtime;
        if (rst_n === 1'b1) begin
            checks++;
            if ($realtime != last_rise || (th & (th + 31'd1)) != 31'd0) begin
                failures++;
                $display("FAIL %0t TH moved to %b away from a clock edge or out of shape", $time, th);
            end
        end
    end

    // HELPERS
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    task automatic step_pulses(input int count, input int high = 3, input int low = 3);
        repeat (count) begin
            step = 1'b1;
            clocks(high);
            step = 1'b0;
            clocks(low);
        end
    endtask

    task automatic expect_state(input int value, input logic detector, input logic flag, input string label);
        checks++;
        if (th !== thermometer(value) || det_en !== detector || last !== flag) begin
            failures++;
            $display("FAIL %0t %s: TH=%b DET_EN=%b LAST=%b, expected code %0d, DET_EN=%b, LAST=%b",
                     $time, label, th, det_en, last, value, detector, flag);
        end
    endtask

    // Raise TM and return just after the entry edge, where DET_EN has risen.
    task automatic enter_test_mode(input string label);
        tm = 1'b1;
        clocks(3);
        checks++;
        if (det_en !== 1'b1 || detector_on != last_rise) begin
            failures++;
            $display("FAIL %0t %s: DET_EN=%b, not raised on the third edge after TM", $time, label, det_en);
        end
    endtask

    // SEQUENCE
    int state = 7;
    int value;

    initial begin
        #1 rst_n = 1'b0;
        #1 expect_state(0, 1'b0, 1'b0, "asynchronous reset without clock");
        clocks(4);
        expect_state(0, 1'b0, 1'b0, "reset held");

        // release is synchronised, so CODE must not reach TH on the next edge
        code = 5'd31;
        rst_n = 1'b1;
        clocks(1);
        expect_state(0, 1'b0, 1'b0, "first edge after release");
        clocks(5);
        expect_state(31, 1'b0, 1'b0, "code 31 in normal mode");

        // NORMAL MODE
        for (int c = 0; c < 32; c++) begin
            int previous;
            previous = c == 0 ? 31 : c - 1;
            code = c[4:0];
            clocks(1);
            expect_state(previous, 1'b0, 1'b0, "decoder output is registered");
            clocks(1);
            expect_state(c, 1'b0, 1'b0, "ascending code");
        end

        for (int c = 31; c >= 0; c--) begin
            code = c[4:0];
            clocks(3);
            expect_state(c, 1'b0, 1'b0, "descending code");
        end

        for (int n = 0; n < 64; n++) begin
            state = (state * 1103515245 + 12345) & 32'h7fffffff;
            value = (state >> 16) & 31;
            code = value[4:0];
            clocks(3);
            expect_state(value, 1'b0, 1'b0, "random code");
        end

        // ENTRY AND START-UP WAIT
        // Entry from code 31 clears the code, and LAST stays low although the old code was 31.
        code = 5'd31;
        clocks(3);
        enter_test_mode("entry from code 31");
        expect_state(31, 1'b1, 1'b0, "entry edge still shows the normal code");
        code = 5'd13;
        clocks(1);
        expect_state(0, 1'b1, 1'b0, "entry clears the code");

        // STEP rising during the wait is dropped, also when it is held into the end of the wait
        step_pulses(1, 1, 1);
        step = 1'b1;
        clocks(STARTUP_EDGES);
        expect_state(0, 1'b1, 1'b0, "STEP during the start-up wait");
        step = 1'b0;
        clocks(4);
        expect_state(0, 1'b1, 1'b0, "STEP released after the wait");

        // a rise seen on the edge before the wait ends is dropped
        tm = 1'b0;
        clocks(6);
        enter_test_mode("re-entry for the early STEP");
        clocks(STARTUP_EDGES - 4);
        step_pulses(1, 2, 2);
        clocks(6);
        expect_state(0, 1'b1, 1'b0, "STEP one edge early");

        // a rise seen on the first edge after the wait steps, and TH follows one edge later
        tm = 1'b0;
        clocks(6);
        enter_test_mode("re-entry for the first STEP");
        clocks(STARTUP_EDGES - 3);
        step_pulses(1, 2, 2);
        expect_state(1, 1'b1, 1'b0, "STEP on the first allowed edge");
        checks++;
        if (th_moved - detector_on != (STARTUP_EDGES + 1) * 25.0) begin
            failures++;
            $display("FAIL %0t first step reached TH %0t ns after DET_EN", $time, th_moved - detector_on);
        end

        // STEPPING THROUGH ALL CODES
        // one pulse every two clocks, the fastest that the synchroniser resolves
        for (int k = 2; k <= 31; k++) begin
            step_pulses(1, 1, 1);
            clocks(2);
            expect_state(k, 1'b1, k == 31, "STEP pulse");
        end

        // STEP at code 31 holds it there with LAST high
        step_pulses(3);
        expect_state(31, 1'b1, 1'b1, "STEP at code 31");

        // LEAVING TEST MODE
        tm = 1'b0;
        code = 5'd25;
        clocks(3);
        expect_state(31, 1'b0, 1'b0, "exit drops DET_EN and LAST first");
        clocks(1);
        expect_state(25, 1'b0, 1'b0, "test-mode exit");

        // re-entry from code 25 clears again and runs a new wait
        enter_test_mode("re-entry from code 25");
        clocks(1);
        expect_state(0, 1'b1, 1'b0, "test-mode re-entry");
        step_pulses(1);
        clocks(6);
        expect_state(0, 1'b1, 1'b0, "STEP in the new wait");

        // STEP held high advances once
        step = 1'b1;
        clocks(12);
        expect_state(1, 1'b1, 1'b0, "STEP held high");
        step = 1'b0;
        clocks(4);
        expect_state(1, 1'b1, 1'b0, "STEP released");

        // STEP already high at entry gives no step
        tm = 1'b0;
        code = 5'd3;
        step = 1'b1;
        clocks(6);
        expect_state(3, 1'b0, 1'b0, "exit with STEP high");
        enter_test_mode("entry with STEP high");
        clocks(12);
        expect_state(0, 1'b1, 1'b0, "STEP high through the wait");
        step = 1'b0;
        clocks(4);
        expect_state(0, 1'b1, 1'b0, "STEP released after entry");

        // POWER-DOWN
        tm = 1'b0;
        code = 5'd10;
        clocks(6);
        expect_state(10, 1'b0, 1'b0, "before power-down");
        en = 1'b0;
        clocks(1);
        code = 5'd22;
        clocks(6);
        expect_state(10, 1'b0, 1'b0, "power-down holds CODE");
        tm = 1'b1;
        clocks(4);
        step = 1'b1;
        clocks(4);
        step = 1'b0;
        tm = 1'b0;
        clocks(4);
        expect_state(10, 1'b0, 1'b0, "power-down ignores TM and STEP");
        en = 1'b1;
        clocks(4);
        expect_state(22, 1'b0, 1'b0, "power-up follows CODE");

        // the wait counts running clocks only, so EN low inside it lengthens it
        enter_test_mode("entry before power-down");
        clocks(3);
        en = 1'b0;
        clocks(10);
        en = 1'b1;
        step_pulses(1, 1, 1);
        clocks(4);
        expect_state(0, 1'b1, 1'b0, "power-down inside the wait");
        clocks(4);
        step_pulses(5);
        expect_state(5, 1'b1, 1'b0, "five steps");
        en = 1'b0;
        clocks(1);
        step_pulses(3);
        expect_state(5, 1'b1, 1'b0, "power-down ignores STEP in test mode");
        en = 1'b1;
        clocks(4);
        expect_state(5, 1'b1, 1'b0, "test mode after power-up");

        // RESET IN TEST MODE
        // Reset while stepping, asserted between edges. TM stays high, so release enters test mode
        // again, and TH follows CODE until the TM synchroniser has refilled.
        code = 5'd4;
        step_pulses(7);
        expect_state(12, 1'b1, 1'b0, "code 12 before reset");
        #5 rst_n = 1'b0;
        #1 expect_state(0, 1'b0, 1'b0, "asynchronous reset in test mode");
        clocks(3);
        rst_n = 1'b1;
        clocks(4);
        expect_state(4, 1'b0, 1'b0, "release still synchronising");
        clocks(1);
        expect_state(4, 1'b1, 1'b0, "test mode entered after reset");
        clocks(1);
        expect_state(0, 1'b1, 1'b0, "code cleared after reset");
        step_pulses(1, 1, 1);
        clocks(3);
        expect_state(0, 1'b1, 1'b0, "STEP in the wait after reset");
        clocks(STARTUP_EDGES - 8);
        step_pulses(1);
        expect_state(1, 1'b1, 1'b0, "STEP after reset");

        // reset inside the wait starts a new wait
        tm = 1'b0;
        clocks(6);
        enter_test_mode("entry before reset in the wait");
        clocks(4);
        #5 rst_n = 1'b0;
        #1 expect_state(0, 1'b0, 1'b0, "asynchronous reset in the wait");
        clocks(1);
        rst_n = 1'b1;
        clocks(6);
        step_pulses(1, 1, 1);
        clocks(4);
        expect_state(0, 1'b1, 1'b0, "STEP in the wait restarted by reset");

        // reset at code 31 clears LAST
        clocks(STARTUP_EDGES - 4);
        step_pulses(31, 1, 1);
        clocks(2);
        expect_state(31, 1'b1, 1'b1, "code 31 before reset");
        #5 rst_n = 1'b0;
        #1 expect_state(0, 1'b0, 1'b0, "asynchronous reset at code 31");
        clocks(2);
        rst_n = 1'b1;
        tm = 1'b0;
        code = 5'd6;
        clocks(8);
        expect_state(6, 1'b0, 1'b0, "normal mode after reset at code 31");

        // reset with the clock gated
        en = 1'b0;
        clocks(1);
        #5 rst_n = 1'b0;
        #1 expect_state(0, 1'b0, 1'b0, "asynchronous reset in power-down");
        clocks(2);
        rst_n = 1'b1;
        code = 5'd17;
        clocks(4);
        expect_state(0, 1'b0, 1'b0, "reset release waits for EN");
        en = 1'b1;
        clocks(6);
        expect_state(17, 1'b0, 1'b0, "after power-up from reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
