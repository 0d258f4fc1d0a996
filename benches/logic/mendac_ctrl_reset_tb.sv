// mendac_ctrl reset test

`timescale 1ns / 1ps

module mendac_ctrl_reset_tb;

    localparam int PERIOD     = 100;
    localparam int SCENARIOS  = 4;
    localparam int WIDTH      = 22;
    localparam int PD_SET     = 210;
    localparam int ASSERT     = 230;
    localparam int RELEASE    = 1030;
    localparam int END        = 6030;
    localparam int SHOWN      = 20;

    // Outputs in reset: th, b, en_a, kick, ready
    localparam logic [WIDTH-1:0] RESET_VALUE = {15'b0, 4'b0, 1'b0, 1'b0, 1'b0};

    // Inputs stay unknown until a step below sets them
    // The stopped clock is never driven, so its scenarios see no clock edge at all.
    logic                   clk_running;
    logic                   load;
    logic [7:0]             code;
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

        mendac_ctrl dut (
            .clk  (index / 2 ? clk_stopped : clk_running),
            .rst_n(rst_n[index]),
            .pd   (pd[index]),
            .load (load),
            .code (code),
            .th   (th),
            .b    (b),
            .en_a (en_a),
            .kick (kick),
            .ready(ready)
        );

        assign outputs[index*WIDTH +: WIDTH] = {th, b, en_a, kick, ready};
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
                end else if (in_reset && bit_value !== RESET_VALUE[i]) begin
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

    initial begin
        $timeformat(-9, 0, " ns", 0);
        for (int k = 0; k < SCENARIOS; k++) begin
            unknown_bits[k] = '0;
            wrong_bits[k] = '0;
        end

        // Set pd after a power-up with every input unknown
        #PD_SET;
        for (int k = 0; k < SCENARIOS; k++) pd[k] = k % 2;
        $display("%0t: pd set, rst_n, load, code and the stopped clock unknown", $realtime);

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
        #(RELEASE - $time - 1) check(1'b1);

        // Release the reset, then check the outputs stay known
        #1 rst_n = '1;
        $display("%0t: rst_n released", $realtime);
        while ($time < END) begin
            #(PERIOD / 4) check(1'b0);
        end

        for (int k = 0; k < SCENARIOS; k++) begin
            unknown_outputs += $countones(unknown_bits[k]);
            wrong_reset_values += $countones(wrong_bits[k]);
            $display("%s: %0d output bits unknown, %0d wrong in reset", scenario_name(k),
                     $countones(unknown_bits[k]), $countones(wrong_bits[k]));
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_reset_values = %0d", wrong_reset_values);
        $finish;
    end

endmodule
