// mendac_ctrl self-checking testbench

`timescale 1ns / 1ps

module mendac_ctrl_tb #(
    parameter int KICK_CYCLES      = 10,
    parameter int KICK_CYCLES_HALF = 18,
    parameter int SETTLE_CYCLES    = 24,
    parameter int RANDOM_CYCLES    = 5000,
    parameter int SEED             = 20261
);

    localparam int PERIOD = 100;
    localparam int HALF   = PERIOD / 2;
    localparam int SAMPLE = 10;
    localparam int SHOWN  = 40;

    // Clock edges after release at which the model enters each state
    // The kick, and so the later states, lasts as the range at the edge that enters KICK sets.
    localparam int TO_KICK      = 2;
    localparam int LONGEST_KICK = KICK_CYCLES > KICK_CYCLES_HALF ? KICK_CYCLES : KICK_CYCLES_HALF;
    localparam int LONGEST_WAKE = TO_KICK + LONGEST_KICK + SETTLE_CYCLES;

    localparam int OFF    = 0;
    localparam int KICK   = 1;
    localparam int SETTLE = 2;
    localparam int READY  = 3;

    logic        clk = 1'b0;
    logic        clock_enable = 1'b0;
    logic        rst_n;
    logic        pd;
    logic        load;
    logic [7:0]  code;
    logic        half_scale;
    wire  [15:1] th;
    wire  [3:0]  b;
    wire         en_a;
    wire         kick;
    wire         ready;
    wire         half_a;

    int          failures = 0;
    int          checks = 0;
    int          clock_edges = 0;
    string       case_name = "start";
    integer      seed = SEED;

    mendac_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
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

    // Drive the clock
    // Edges rise at 50 ns past every multiple of the period, and a stopped clock
    // rests low, so a restart keeps the same grid. clock_enable changes only on
    // the multiples.
    initial begin
        forever begin
            #HALF clk = clock_enable;
            #HALF clk = 1'b0;
        end
    end

    always @(posedge clk) clock_edges++;

    // Model the sequence table
    // model_edges counts the clock edges since pd and rst_n were last both low,
    // up to the one that enters READY.
    int         model_edges = 0;
    int         model_kick_cycles = KICK_CYCLES;
    logic [7:0] model_code = '0;
    logic       model_half = 1'b0;
    logic [7:0] model_held_code = '0;
    logic       model_held_half = 1'b0;
    logic       model_held = 1'b0;
    int         model_holds = 0;
    int         model_overrides = 0;
    int         model_applied = 0;

    function automatic int to_settle();
        return TO_KICK + model_kick_cycles;
    endfunction

    function automatic int to_ready();
        return to_settle() + SETTLE_CYCLES;
    endfunction

    always @(posedge clk or posedge pd or negedge rst_n) begin
        if (pd || !rst_n) begin
            model_edges <= 0;
        end else begin
            if (model_edges == TO_KICK - 1) model_kick_cycles <= model_half ? KICK_CYCLES_HALF : KICK_CYCLES;
            if (model_edges < to_ready()) model_edges <= model_edges + 1;
        end
    end

    // Model the code and range registers
    // An edge is off when the sequencer stays in OFF through it. model_edges is
    // read before this edge's update, so a pd that rises on the edge leaves it
    // awake, as the design's state_next does.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_code <= '0;
            model_half <= 1'b0;
            model_held_code <= '0;
            model_held_half <= 1'b0;
            model_held <= 1'b0;
        end else if (model_edges < TO_KICK - 1) begin
            if (load) begin
                model_code <= code;
                model_half <= half_scale;
                model_held <= 1'b0;
            end else if (model_held) begin
                model_code <= model_held_code;
                model_half <= model_held_half;
                model_held <= 1'b0;
                model_applied++;
            end
        end else if (load) begin
            if (half_scale == model_half) begin
                model_code <= code;
                if (model_held) model_overrides++;
                model_held <= 1'b0;
            end else begin
                model_held_code <= code;
                model_held_half <= half_scale;
                model_held <= 1'b1;
                model_holds++;
            end
        end
    end

    function automatic int model_state();
        if (model_edges < TO_KICK) return OFF;
        if (model_edges < to_settle()) return KICK;
        if (model_edges < to_ready()) return SETTLE;
        return READY;
    endfunction

    function automatic string state_name(int state);
        case (state)
            OFF:     return "OFF";
            KICK:    return "KICK";
            SETTLE:  return "SETTLE";
            default: return "READY";
        endcase
    endfunction

    // Compare the outputs with the model
    task automatic compare_signal(string point, string name, logic [15:0] actual, logic [15:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures == SHOWN + 1) begin
                $display("further failures are counted but not shown");
            end else if (failures <= SHOWN) begin
                $display("FAIL %0t, %s, case '%s': %s = 'h%h, expected 'h%h (model state %s, code 'h%h, half %b)",
                         $realtime, point, case_name, name, actual, expected, state_name(model_state()),
                         model_code, model_half);
            end
        end
    endtask

    task automatic compare(string point);
        logic [15:0] expected_th;
        int          state;

        state = model_state();
        expected_th = (16'd1 << model_code[7:4]) - 16'd1;
        compare_signal(point, "th", {1'b0, th}, expected_th);
        compare_signal(point, "b", {12'b0, b}, {12'b0, model_code[3:0]});
        compare_signal(point, "en_a", {15'b0, en_a}, {15'b0, state != OFF});
        compare_signal(point, "kick", {15'b0, kick}, {15'b0, state == KICK});
        compare_signal(point, "ready", {15'b0, ready}, {15'b0, state == READY});
        compare_signal(point, "half_a", {15'b0, half_a}, {15'b0, model_half});
    endtask

    // Compare after every clock edge and every pd or rst_n edge
    always @(posedge clk) begin
        #SAMPLE compare("clock edge");
    end

    always @(pd or rst_n) begin
        #1 compare("pd or rst_n edge");
    end

    // Check that the range moves only with en_a low
    // Read en_a both as the range changes and once the edge has settled, so that
    // a change at the edge that leaves OFF is caught too. A reset clears both at once.
    always @(half_a) begin
        if (rst_n === 1'b1) begin
            checks++;
            if (en_a !== 1'b0) case_error($sformatf("half_a changed to %b with en_a %b", half_a, en_a));
            #1;
            checks++;
            if (rst_n === 1'b1 && en_a !== 1'b0) case_error($sformatf("half_a changed to %b as en_a rose", half_a));
        end
    end

    // Stimulus helpers
    // Every step starts on a multiple of the period, where the clock falls.
    task automatic next_slot();
        #(PERIOD - $time % PERIOD);
    endtask

    task automatic cycles(int count);
        repeat (count) next_slot();
    endtask

    task automatic begin_case(string name);
        case_name = name;
        $display("case: %s", name);
    endtask

    task automatic case_error(string message);
        failures++;
        $display("FAIL %0t, case '%s': %s", $realtime, case_name, message);
    endtask

    task automatic expect_state(int state);
        if (model_state() != state) begin
            case_error($sformatf("model in %s, not %s", state_name(model_state()), state_name(state)));
        end
    endtask

    // Wait for a state, a few cycles more than the sequence needs
    task automatic wait_state(int state);
        int limit = LONGEST_WAKE + 4;
        while (model_state() != state && limit > 0) begin
            next_slot();
            limit--;
        end
        expect_state(state);
    endtask

    task automatic write_code(logic [7:0] value, logic half);
        code = value;
        half_scale = half;
        load = 1'b1;
        next_slot();
        load = 1'b0;
        code = ~value;
        half_scale = ~half;
    endtask

    // Check the lines and the range against a code, apart from the model
    task automatic expect_lines(logic [7:0] value, logic half);
        logic [15:1] expected_th;

        expected_th = 15'((16'd1 << value[7:4]) - 16'd1);
        checks++;
        if (th !== expected_th || b !== value[3:0] || half_a !== half) begin
            case_error($sformatf("th 'h%h, b 'h%h, half_a %b, expected code 'h%h, half_a %b", th, b, half_a,
                                 value, half));
        end
    endtask

    // Time a wake from a release before the coming edge
    // The first edge after the release still keeps OFF and applies a held load;
    // kick falls 1 + its count and ready rises 1 + both counts periods after it.
    task automatic check_wake(logic [7:0] value, logic half);
        int      kick_cycles = half ? KICK_CYCLES_HALF : KICK_CYCLES;
        realtime first_edge;
        realtime kick_fall = 0;
        realtime ready_rise = 0;
        int      kick_periods;
        int      ready_periods;

        @(posedge clk) first_edge = $realtime;
        #SAMPLE;
        checks++;
        if (en_a !== 1'b0) case_error("en_a high at the first edge after the release");
        expect_lines(value, half);

        // Wait for kick to fall and ready to rise, with a limit
        fork
            begin
                @(negedge kick) kick_fall = $realtime;
                @(posedge ready) ready_rise = $realtime;
            end
            cycles(LONGEST_WAKE + 4);
        join_any
        disable fork;
        next_slot();

        checks++;
        if (ready_rise == 0) begin
            case_error("kick did not fall or ready did not rise");
            return;
        end
        kick_periods = int'((kick_fall - first_edge) / PERIOD);
        ready_periods = int'((ready_rise - first_edge) / PERIOD);
        $display("wake in the %s range: kick falls %0d periods and ready rises %0d periods after the first edge",
                 half ? "half" : "full", kick_periods, ready_periods);
        if (kick_periods != 1 + kick_cycles || ready_periods != 1 + kick_cycles + SETTLE_CYCLES) begin
            case_error($sformatf("kick falls after %0d and ready rises after %0d periods, expected %0d and %0d",
                                 kick_periods, ready_periods, 1 + kick_cycles, 1 + kick_cycles + SETTLE_CYCLES));
        end
        expect_lines(value, half);
    endtask

    // Set pd or rst_n offset ns after the current slot
    task automatic set_pd(logic value, int offset);
        #offset pd = value;
    endtask

    task automatic set_rst_n(logic value, int offset);
        #offset rst_n = value;
    endtask

    task automatic reset_during(int state, logic [7:0] value, logic half);
        begin_case($sformatf("reset in %s, %s range", state_name(state), half ? "half" : "full"));
        write_code(value, half);
        pd = 1'b1;
        cycles(2);
        if (state != OFF) begin
            pd = 1'b0;
            wait_state(state);
            if (state != READY) cycles((state == KICK ? KICK_CYCLES : SETTLE_CYCLES) / 2);
        end
        expect_state(state);
        #27 rst_n = 1'b0;
        next_slot();
        expect_state(OFF);
        write_code(value, half);
        cycles(2);
        #71 rst_n = 1'b1;
        next_slot();
        pd = 1'b0;
        wait_state(READY);
        cycles(2);
    endtask

    // Draw offsets in the cycle
    // A release of pd or rst_n must keep clear of the rising edge, where the
    // synchroniser would go metastable. An assertion may land anywhere, even on
    // the edge, but not on the compare after it.
    function automatic int random_below(int limit);
        return $urandom(seed) % limit;
    endfunction

    function automatic int any_offset();
        int offset = 1 + random_below(98);
        return offset >= HALF + SAMPLE ? offset + 1 : offset;
    endfunction

    function automatic int early_offset();
        return 2 + random_below(37);
    endfunction

    function automatic int late_offset();
        return 62 + random_below(37);
    endfunction

    // Directed cases
    task automatic directed();
        int edges_before;

        // Start 1 ns in, so that the first edges of rst_n and pd reach
        // processes that are already waiting
        begin_case("reset at power-up");
        #1;
        rst_n = 1'b0;
        pd = 1'b1;
        load = 1'b0;
        code = '0;
        half_scale = 1'b0;
        clock_enable = 1'b1;
        cycles(3);
        #33 rst_n = 1'b1;
        next_slot();
        cycles(2);

        begin_case("load in power-down");
        expect_state(OFF);
        write_code(8'hA7, 1'b0);
        cycles(3);

        begin_case("first wake");
        set_pd(1'b0, 30);
        next_slot();
        expect_state(OFF);
        wait_state(KICK);
        wait_state(SETTLE);
        wait_state(READY);
        cycles(3);

        begin_case("every code in READY");
        for (int value = 0; value < 256; value++) begin
            write_code(8'(value), 1'b0);
        end
        cycles(2);

        begin_case("pd during the kick");
        write_code(8'h5C, 1'b0);
        set_pd(1'b1, 37);
        next_slot();
        cycles(3);
        set_pd(1'b0, 12);
        wait_state(KICK);
        cycles(KICK_CYCLES / 2);
        expect_state(KICK);
        set_pd(1'b1, HALF);
        next_slot();
        expect_state(OFF);
        cycles(3);

        begin_case("pd during the settle");
        set_pd(1'b0, 81);
        wait_state(SETTLE);
        cycles(SETTLE_CYCLES / 2);
        expect_state(SETTLE);
        set_pd(1'b1, 66);
        next_slot();
        expect_state(OFF);
        cycles(2);

        begin_case("pd pulse shorter than a cycle");
        set_pd(1'b0, 5);
        wait_state(READY);
        #8 pd = 1'b1;
        #20 pd = 1'b0;
        next_slot();
        expect_state(OFF);
        wait_state(READY);
        cycles(2);

        begin_case("pd with the clock stopped");
        write_code(8'h3E, 1'b0);
        clock_enable = 1'b0;
        cycles(3);
        edges_before = clock_edges;
        set_pd(1'b1, HALF);
        #1;
        if (en_a !== 1'b0 || ready !== 1'b0) case_error("outputs not OFF after pd with the clock stopped");
        next_slot();
        write_code(8'hD2, 1'b0);
        cycles(2);
        if (clock_edges != edges_before) case_error("clock edge while the clock was stopped");
        clock_enable = 1'b1;
        cycles(2);
        write_code(8'h4D, 1'b0);
        cycles(2);

        begin_case("second wake");
        expect_state(OFF);
        set_pd(1'b0, 44);
        wait_state(KICK);
        wait_state(READY);
        cycles(3);

        begin_case("pd released with the clock stopped");
        set_pd(1'b1, 90);
        next_slot();
        write_code(8'h81, 1'b0);
        clock_enable = 1'b0;
        cycles(2);
        set_pd(1'b0, 17);
        cycles(3);
        clock_enable = 1'b1;
        next_slot();
        expect_state(OFF);
        next_slot();
        expect_state(KICK);
        wait_state(READY);
        cycles(2);

        reset_during(OFF, 8'hF0, 1'b1);
        reset_during(KICK, 8'h1F, 1'b1);
        reset_during(SETTLE, 8'hFF, 1'b0);
        reset_during(READY, 8'h8B, 1'b1);

        begin_case("reset with the clock stopped");
        write_code(8'h66, 1'b0);
        clock_enable = 1'b0;
        cycles(2);
        set_rst_n(1'b0, 50);
        cycles(2);
        set_rst_n(1'b1, 25);
        cycles(2);
        clock_enable = 1'b1;
        wait_state(READY);
        cycles(2);
    endtask

    // Range cases
    // Every wake is released 20 ns before an edge, so that check_wake counts
    // from the first edge after the release.
    task automatic range_cases();
        begin_case("full range kick");
        expect_state(READY);
        set_pd(1'b1, 40);
        next_slot();
        write_code(8'h2B, 1'b0);
        cycles(2);
        set_pd(1'b0, HALF - 20);
        check_wake(8'h2B, 1'b0);

        begin_case("half range loaded in power-down");
        set_pd(1'b1, 15);
        next_slot();
        write_code(8'hB4, 1'b1);
        expect_lines(8'hB4, 1'b1);
        cycles(2);
        set_pd(1'b0, HALF - 20);
        check_wake(8'hB4, 1'b1);

        begin_case("load in the same range while awake");
        write_code(8'h3C, 1'b1);
        expect_lines(8'h3C, 1'b1);
        write_code(8'hF9, 1'b1);
        expect_lines(8'hF9, 1'b1);
        cycles(2);

        begin_case("range change held until pd with the clock running");
        write_code(8'hE1, 1'b0);
        expect_lines(8'hF9, 1'b1);
        cycles(5);
        expect_lines(8'hF9, 1'b1);
        set_pd(1'b1, 70);
        next_slot();
        expect_lines(8'hF9, 1'b1);
        next_slot();
        expect_lines(8'hE1, 1'b0);
        cycles(2);
        set_pd(1'b0, HALF - 20);
        check_wake(8'hE1, 1'b0);

        begin_case("range change held over a wake with the clock stopped");
        write_code(8'h47, 1'b1);
        expect_lines(8'hE1, 1'b0);
        clock_enable = 1'b0;
        set_pd(1'b1, 30);
        cycles(3);
        expect_lines(8'hE1, 1'b0);
        clock_enable = 1'b1;
        set_pd(1'b0, HALF - 20);
        check_wake(8'h47, 1'b1);

        begin_case("range change held, then overridden in the same range");
        write_code(8'h0D, 1'b0);
        expect_lines(8'h47, 1'b1);
        cycles(3);
        write_code(8'h96, 1'b1);
        expect_lines(8'h96, 1'b1);
        set_pd(1'b1, 55);
        cycles(3);
        set_pd(1'b0, HALF - 20);
        check_wake(8'h96, 1'b1);

        begin_case("reset drops a held range change");
        write_code(8'hC3, 1'b0);
        expect_lines(8'h96, 1'b1);
        set_rst_n(1'b0, 64);
        next_slot();
        expect_lines(8'h00, 1'b0);
        cycles(2);
        set_rst_n(1'b1, HALF - 20);
        check_wake(8'h00, 1'b0);

        begin_case("back to the full range");
        write_code(8'h71, 1'b0);
        expect_lines(8'h71, 1'b0);
        cycles(2);
    endtask

    // Random phase
    task automatic random_phase();
        int   stopped = 0;
        int   wakes = 0;
        int   pd_rises = 0;
        int   resets = 0;
        int   stops = 0;
        int   in_state[4];
        int   previous_state = model_state();
        int   pd_offset;
        int   rst_n_offset;
        logic pd_next;
        logic rst_n_next;
        logic glitch;

        begin_case($sformatf("random, %0d cycles, seed %0d", RANDOM_CYCLES, SEED));
        foreach (in_state[k]) in_state[k] = 0;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            in_state[model_state()]++;
            if (model_state() == READY && previous_state != READY) wakes++;
            previous_state = model_state();

            // Clock stops and restarts
            if (stopped > 0) begin
                stopped--;
                if (stopped == 0) clock_enable = 1'b1;
            end else if (random_below(150) == 0) begin
                stopped = 1 + random_below(8);
                stops++;
                clock_enable = 1'b0;
            end

            // Code, range and load
            code = 8'($urandom(seed));
            half_scale = random_below(2);
            load = random_below(2);

            // pd and rst_n, in opposite halves of the cycle
            pd_next = pd ? random_below(6) != 0 : random_below(50) == 0;
            rst_n_next = rst_n ? random_below(400) != 0 : random_below(3) == 0;
            glitch = !pd && !pd_next && random_below(300) == 0;
            if (glitch || random_below(2)) begin
                pd_offset = early_offset();
                rst_n_offset = late_offset();
            end else begin
                pd_offset = late_offset();
                rst_n_offset = early_offset();
            end
            if (pd_next && !pd) pd_offset = any_offset();
            if (!rst_n_next && rst_n) rst_n_offset = any_offset();
            if (pd_next && !pd || glitch) pd_rises++;
            if (!rst_n_next && rst_n) resets++;

            fork
                begin
                    #pd_offset pd = pd_next || glitch;
                    if (glitch) #(2 + random_below(6)) pd = 1'b0;
                end
                begin
                    #rst_n_offset rst_n = rst_n_next;
                end
            join
            next_slot();
        end
        $display("random: %0d wakes to READY, %0d pd rises, %0d resets, %0d clock stops", wakes, pd_rises, resets,
                 stops);
        $display("random: cycles in OFF %0d, KICK %0d, SETTLE %0d, READY %0d", in_state[OFF], in_state[KICK],
                 in_state[SETTLE], in_state[READY]);
        $display("random: %0d range changes held, %0d overridden, %0d applied at an off edge", model_holds,
                 model_overrides, model_applied);
        clock_enable = 1'b1;
        rst_n = 1'b1;
        cycles(2);
    endtask

    // Stop a hung run
    initial begin
        #((RANDOM_CYCLES + 2000 + 60 * LONGEST_WAKE) * PERIOD);
        $fatal(1, "time-out at %0t, case '%s'", $realtime, case_name);
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        if (KICK_CYCLES < 1 || KICK_CYCLES_HALF < 1 || SETTLE_CYCLES < 1) begin
            $fatal(1, "KICK_CYCLES, KICK_CYCLES_HALF and SETTLE_CYCLES must be at least 1");
        end

        // Check the model against the counts that the design carries
        if (dut.KICK_CYCLES != KICK_CYCLES || dut.KICK_CYCLES_HALF != KICK_CYCLES_HALF
                || dut.SETTLE_CYCLES != SETTLE_CYCLES) begin
            $fatal(1, "the design counts %0d, %0d and %0d cycles, the model %0d, %0d and %0d", dut.KICK_CYCLES,
                   dut.KICK_CYCLES_HALF, dut.SETTLE_CYCLES, KICK_CYCLES, KICK_CYCLES_HALF, SETTLE_CYCLES);
        end
        $display("parameters: KICK_CYCLES = %0d, KICK_CYCLES_HALF = %0d, SETTLE_CYCLES = %0d", KICK_CYCLES,
                 KICK_CYCLES_HALF, SETTLE_CYCLES);

        directed();
        range_cases();
        random_phase();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
