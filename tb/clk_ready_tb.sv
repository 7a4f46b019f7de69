`timescale 1ns / 1ps

module clk_ready_tb #(
    parameter int unsigned COUNT = 8192
);

    localparam real HALF_PERIOD = 15259.0;
    localparam real GAP = 1.0;
    localparam real SETTLE = 0.1;
    localparam int unsigned CYCLE_LIMIT = 32 * COUNT + 1000;

    logic        clk_sq = 1'b0;
    logic        rst_n = 1'b1;
    wire         ready;

    int          seed = 7;
    real         jitter = 0.3;
    string       sequence_name = "start";
    int unsigned checks = 0;
    int unsigned failures = 0;
    int unsigned cycles_run = 0;

    // the default build leaves COUNT to the RTL, so its default value is checked as well
    if (COUNT == 8192) begin : device
        clk_ready dut (.clk_sq, .rst_n, .ready);
    end else begin : device
        clk_ready #(.COUNT(COUNT)) dut (.clk_sq, .rst_n, .ready);
    end

    // reference model
    int unsigned model_rises = 0;
    logic        expected = 1'b0;

    always @(negedge rst_n) begin
        model_rises = 0;
        expected = 1'b0;
    end

    always @(posedge clk_sq) begin
        if (rst_n) model_rises++;
    end

    always @(negedge clk_sq) begin
        if (rst_n && model_rises >= COUNT) expected = 1'b1;
    end

    // comparison
    task automatic compare();
        checks++;
        if (ready !== expected) begin
            failures++;
            if (failures <= 20)
                $display("mismatch in %s at %0.3f ns: ready %b, model %b, rising edges %0d",
                         sequence_name, $realtime, ready, expected, model_rises);
        end
    endtask

    // compared a moment after every event, once both sides have settled; no two
    // stimulus events lie closer than GAP
    always @(clk_sq or rst_n or ready) begin
        #(SETTLE) compare();
    end

    // watchdog
    always @(posedge clk_sq) begin
        cycles_run++;
        if (cycles_run > CYCLE_LIMIT) $fatal(1, "watchdog: more than %0d clock cycles", CYCLE_LIMIT);
    end

    // stimulus
    task automatic wait_half();
        #(HALF_PERIOD * (1.0 + jitter * $dist_uniform(seed, -1000, 1000) / 1000.0));
    endtask

    task automatic wait_fraction();
        #(HALF_PERIOD * $dist_uniform(seed, 1, 999) / 1000.0);
    endtask

    task automatic run_cycles(int unsigned count);
        repeat (count) begin
            wait_half();
            clk_sq = 1'b1;
            wait_half();
            clk_sq = 1'b0;
        end
    endtask

    task automatic begin_sequence(string name);
        sequence_name = name;
        wait_half();
        rst_n = 1'b0;
        run_cycles(2);
        wait_half();
    endtask

    // the held counter can't be seen at the ports, so it is read inside the design
    task automatic check_counter_held();
        checks++;
        if (device.dut.edges !== COUNT) begin
            failures++;
            $display("counter in %s holds %0d after ready, %0d expected",
                     sequence_name, device.dut.edges, COUNT);
        end
    endtask

    task automatic finish_count();
        run_cycles(COUNT + 4);
        check_counter_held();
    endtask

    // sequences
    initial begin
        begin_sequence("release in the low phase");
        rst_n = 1'b1;
        finish_count();

        begin_sequence("release in the high phase");
        clk_sq = 1'b1;
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        #(HALF_PERIOD / 2);
        clk_sq = 1'b0;
        finish_count();

        begin_sequence("release just before a rising edge");
        #(HALF_PERIOD - GAP);
        rst_n = 1'b1;
        #(GAP);
        clk_sq = 1'b1;
        wait_half();
        clk_sq = 1'b0;
        finish_count();

        begin_sequence("release just after a rising edge");
        clk_sq = 1'b1;
        #(GAP);
        rst_n = 1'b1;
        wait_half();
        clk_sq = 1'b0;
        finish_count();

        begin_sequence("release just after a falling edge");
        clk_sq = 1'b1;
        wait_half();
        clk_sq = 1'b0;
        #(GAP);
        rst_n = 1'b1;
        finish_count();

        begin_sequence("release before the clock starts");
        #(20 * HALF_PERIOD);
        rst_n = 1'b1;
        #(20 * HALF_PERIOD);
        finish_count();

        begin_sequence("reset in mid count");
        rst_n = 1'b1;
        run_cycles(COUNT / 2);
        wait_half();
        rst_n = 1'b0;
        wait_half();
        rst_n = 1'b1;
        finish_count();

        begin_sequence("reset after ready");
        rst_n = 1'b1;
        finish_count();
        wait_half();
        rst_n = 1'b0;
        run_cycles(2);
        rst_n = 1'b1;
        finish_count();

        begin_sequence("reset between the last rising edge and its fall");
        rst_n = 1'b1;
        run_cycles(COUNT - 1);
        wait_half();
        clk_sq = 1'b1;
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        #(HALF_PERIOD / 2);
        clk_sq = 1'b0;
        wait_half();
        rst_n = 1'b1;
        finish_count();

        begin_sequence("clock stopped high after the last rising edge");
        rst_n = 1'b1;
        run_cycles(COUNT - 1);
        wait_half();
        clk_sq = 1'b1;
        #(40 * HALF_PERIOD);
        clk_sq = 1'b0;
        finish_count();

        begin_sequence("clock stopped low before the last rising edge");
        rst_n = 1'b1;
        run_cycles(COUNT - 1);
        #(40 * HALF_PERIOD);
        finish_count();

        begin_sequence("clock stopped in mid count");
        rst_n = 1'b1;
        run_cycles(COUNT / 2);
        wait_half();
        clk_sq = 1'b1;
        #(100 * HALF_PERIOD);
        clk_sq = 1'b0;
        #(100 * HALF_PERIOD);
        finish_count();

        // random reset pulses at any point of the count and any phase of the clock
        sequence_name = "random resets";
        jitter = 0.45;
        repeat (8) begin
            run_cycles($dist_uniform(seed, 0, COUNT + 2));
            wait_fraction();
            if ($dist_uniform(seed, 0, 1)) begin
                clk_sq = 1'b1;
                wait_fraction();
            end
            rst_n = 1'b0;
            wait_fraction();
            if ($dist_uniform(seed, 0, 1)) begin
                clk_sq = !clk_sq;
                wait_fraction();
            end
            rst_n = 1'b1;
            wait_fraction();
            clk_sq = 1'b0;
        end
        finish_count();

        #(HALF_PERIOD);
        $display("summary checks %0d", checks);
        $display("summary failures %0d", failures);
        $finish;
    end

endmodule
