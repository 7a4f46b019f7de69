`timescale 1ns / 1ps

module clk_ready_reset_tb;

    localparam int unsigned COUNT = 8;
    localparam real HALF_PERIOD = 15259.0;
    localparam real GRID = 100.0;
    localparam real SETTLE = 0.1;
    localparam real TIME_LIMIT = 200 * 2 * HALF_PERIOD;

    logic        clk_sq = 1'b0;
    logic        rst_n = 1'b1;
    wire         ready;

    logic        sampling = 1'b0;
    int unsigned samples = 0;
    int unsigned unknown_outputs = 0;
    int unsigned failures = 0;
    string       phase_name = "before reset";

    clk_ready #(.COUNT(COUNT)) dut (.clk_sq, .rst_n, .ready);

    // samples of ready
    task automatic sample();
        if (sampling) begin
            samples++;
            if ($isunknown(ready)) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("ready is %b with %s at %0.3f ns", ready, phase_name, $realtime);
            end else if (!rst_n && ready) begin
                failures++;
                if (failures <= 20)
                    $display("ready is high in reset with %s at %0.3f ns", phase_name, $realtime);
            end
        end
    endtask

    always @(clk_sq or rst_n or ready) begin
        #(SETTLE) sample();
    end

    // the grid is offset by half a step, so it never meets the stimulus on whole nanoseconds
    initial begin
        #(GRID / 2);
        forever begin
            sample();
            #(GRID);
        end
    end

    // watchdog
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "watchdog: stimulus still running after %0.0f ns", TIME_LIMIT);
    end

    // stimulus
    task automatic run_cycles(int unsigned count);
        repeat (count) begin
            #(HALF_PERIOD) clk_sq = 1'b1;
            #(HALF_PERIOD) clk_sq = 1'b0;
        end
    endtask

    task automatic expect_ready(logic value);
        if (ready !== value) begin
            failures++;
            $display("ready is %b after %s, %b expected", ready, phase_name, value);
        end
    endtask

    initial begin
        // no reset yet, so the registers hold unknowns
        run_cycles(3);
        #(HALF_PERIOD / 2);

        rst_n = 1'b0;
        sampling = 1'b1;
        phase_name = "clock low";
        #(10 * HALF_PERIOD);
        phase_name = "clock high";
        clk_sq = 1'b1;
        #(10 * HALF_PERIOD);
        clk_sq = 1'b0;
        phase_name = "clock toggling";
        run_cycles(COUNT + 2);
        phase_name = "clock unknown";
        clk_sq = 1'bx;
        #(10 * HALF_PERIOD);
        repeat (4) begin
            #(HALF_PERIOD) clk_sq = 1'b1;
            #(HALF_PERIOD) clk_sq = 1'bx;
            #(HALF_PERIOD) clk_sq = 1'b0;
            #(HALF_PERIOD) clk_sq = 1'bx;
        end
        phase_name = "clock floating";
        clk_sq = 1'bz;
        #(10 * HALF_PERIOD);
        clk_sq = 1'b0;
        #(HALF_PERIOD);

        phase_name = "release";
        rst_n = 1'b1;
        run_cycles(COUNT + 2);
        expect_ready(1'b1);

        phase_name = "reset after ready, clock high";
        #(HALF_PERIOD) clk_sq = 1'b1;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #(HALF_PERIOD / 2);
        expect_ready(1'b0);
        phase_name = "reset after ready, clock unknown";
        clk_sq = 1'bx;
        #(10 * HALF_PERIOD);
        clk_sq = 1'b0;
        #(HALF_PERIOD) rst_n = 1'b1;
        phase_name = "second release";
        run_cycles(COUNT + 2);
        expect_ready(1'b1);

        #(HALF_PERIOD);
        $display("summary samples %0d", samples);
        $display("summary unknown_outputs %0d", unknown_outputs);
        $display("summary failures %0d", failures);
        $finish;
    end

endmodule
