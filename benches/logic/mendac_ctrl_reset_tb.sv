// mendac_ctrl reset test

`timescale 1ns / 1ps

module mendac_ctrl_reset_tb;

    localparam int PERIOD     = 100;
    localparam int SCENARIOS  = 4;
    localparam int WIDTH      = 23;
    localparam int PD_SET     = 210;
    localparam int ASSERT     = 230;
    localparam int RELEASE    = 1030;
    localparam int END        = 6030;
    localparam int HELD_LOAD  = 6030;
    localparam int REASSERT   = 6230;
    localparam int RERELEASE  = 7030;
    localparam int HELD_END   = 11030;
    localparam int SHOWN      = 20;

    // Outputs in reset: half_a, th, b, en_a, kick, ready
    localparam logic [WIDTH-1:0] RESET_VALUE = {1'b0, 15'b0, 4'b0, 1'b0, 1'b0, 1'b0};

    // Lines that only a load moves: half_a, th and b
    // No load follows a reset, so they keep their reset values after the release too, unless a held load
    // survived it.
    localparam logic [WIDTH-1:0] LOADED = {1'b1, 15'h7FFF, 4'hF, 1'b0, 1'b0, 1'b0};

    // Code 5A in the half range, and en_a high
    localparam logic [WIDTH-1:0] HELD_CODE = {1'b1, 15'h001F, 4'hA, 1'b0, 1'b0, 1'b0};
    localparam logic [WIDTH-1:0] EN_A      = {1'b0, 15'h0000, 4'h0, 1'b1, 1'b0, 1'b0};

    // Inputs stay unknown until a step below sets them
    // The stopped clock is never driven, so its scenarios see no clock edge at all.
    logic                   clk_running;
    logic                   load;
    logic [7:0]             code;
    logic                   half_scale;
    logic [SCENARIOS-1:0]   rst_n;
    logic [SCENARIOS-1:0]   pd;
    wire  [SCENARIOS*WIDTH-1:0] outputs;
    logic [WIDTH-1:0]       unknown_bits [SCENARIOS];
    logic [WIDTH-1:0]       wrong_bits [SCENARIOS];
    logic                   clk_stopped;
    int                     shown = 0;
    int                     checks = 0;
    int                     unknown_outputs = 0;
    int                     wrong_reset_values = 0;

    // Scenario index: pd = index % 2, clock running when index / 2 is 0
    genvar index;
    for (index = 0; index < SCENARIOS; index++) begin : scenario
        wire [15:1] th;
        wire [3:0]  b;
        wire        en_a;
        wire        kick;
        wire        ready;
        wire        half_a;

        mendac_ctrl dut (
            .clk       (index / 2 ? clk_stopped : clk_running),
            .rst_n     (rst_n[index]),
            .pd        (pd[index]),
            .load      (load),
            .code      (code),
            .half_scale(half_scale),
            .th        (th),
            .b         (b),
            .en_a      (en_a),
            .kick      (kick),
            .ready     (ready),
            .half_a    (half_a)
        );

        assign outputs[index*WIDTH +: WIDTH] = {half_a, th, b, en_a, kick, ready};
    end

    function automatic string scenario_name(int k);
        return $sformatf("pd %0d, clock %s", k % 2, k / 2 ? "stopped" : "running");
    endfunction

    // Run the clock, unknown until its first rising edge
    initial begin
        #(PERIOD / 2);
        forever begin
            clk_running = 1'b1;
            #(PERIOD / 2) clk_running = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Check every output bit of every scenario
    task automatic check(bit in_reset);
        logic bit_value;

        for (int k = 0; k < SCENARIOS; k++) begin
            for (int i = 0; i < WIDTH; i++) begin
                bit_value = outputs[k * WIDTH + i];
                checks++;
                if (bit_value !== 1'b0 && bit_value !== 1'b1) begin
                    unknown_bits[k][i] = 1'b1;
                end else if ((in_reset || LOADED[i]) && bit_value !== RESET_VALUE[i]) begin
                    wrong_bits[k][i] = 1'b1;
                end else begin
                    continue;
                end
                if (shown++ < SHOWN) begin
                    $display("FAIL %0t, %s, %s: output bit %0d is %b, reset value %b", $realtime,
                             scenario_name(k), in_reset ? "in reset" : "after release", i, bit_value,
                             RESET_VALUE[i]);
                end
            end
        end
    endtask

    // Check that a scenario's loaded lines and en_a read as expected
    // A miss here counts as a wrong value, so that the test can't pass without a held load to clear.
    task automatic expect_lines(int k, logic [WIDTH-1:0] expected);
        logic [WIDTH-1:0] actual;

        actual = outputs[k * WIDTH +: WIDTH] & (LOADED | EN_A);
        checks++;
        if (actual !== expected) begin
            wrong_bits[k] |= actual ^ expected;
            $display("FAIL %0t, %s, before the second reset: lines and en_a 'h%h, expected 'h%h", $realtime,
                     scenario_name(k), actual, expected);
        end
    endtask

    // Release the reset and check the outputs until end_time
    task automatic release_until(time end_time);
        #1 rst_n = '1;
        $display("%0t: rst_n released", $realtime);
        while ($time < end_time) begin
            #(PERIOD / 4) check(1'b0);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        for (int k = 0; k < SCENARIOS; k++) begin
            unknown_bits[k] = '0;
            wrong_bits[k] = '0;
        end

        // Set pd after a power-up with every input unknown
        #PD_SET;
        for (int k = 0; k < SCENARIOS; k++) pd[k] = k % 2;
        $display("%0t: pd set, rst_n, load, code, half_scale and the stopped clock unknown", $realtime);

        // Assert the reset and check it
        #(ASSERT - PD_SET);
        rst_n = '0;
        $display("%0t: rst_n asserted", $realtime);
        #1 check(1'b1);
        #(PERIOD / 2) check(1'b1);
        #(PERIOD * 3) check(1'b1);

        // Hold it while the inputs take known values
        #(PERIOD * 2);
        load = 1'b0;
        code = 8'hA5;
        half_scale = 1'b1;
        #(RELEASE - $time - 1) check(1'b1);

        // Release the reset, then check the outputs stay known and the lines at their reset values
        release_until(END);

        // Load a range change
        // The awake scenario holds it, and the powered-down one takes it at once, so the outputs are not
        // checked against their reset values until the second reset.
        #(HELD_LOAD - $time);
        load = 1'b1;
        code = 8'h5A;
        half_scale = 1'b1;
        #PERIOD load = 1'b0;
        $display("%0t: code 'h5A loaded in the half range", $realtime);
        #(REASSERT - $time - 1);
        expect_lines(0, EN_A);
        expect_lines(1, HELD_CODE);

        // Reset again and check that the held load is dropped
        #1 rst_n = '0;
        $display("%0t: rst_n asserted over a held load", $realtime);
        #1 check(1'b1);
        #(PERIOD / 2) check(1'b1);
        #(RERELEASE - $time - 1) check(1'b1);
        release_until(HELD_END);

        for (int k = 0; k < SCENARIOS; k++) begin
            unknown_outputs += $countones(unknown_bits[k]);
            wrong_reset_values += $countones(wrong_bits[k]);
            $display("%s: %0d output bits unknown, %0d wrong in or after reset", scenario_name(k),
                     $countones(unknown_bits[k]), $countones(wrong_bits[k]));
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_reset_values = %0d", wrong_reset_values);
        $finish;
    end

endmodule
