// mendac control logic

module mendac_ctrl #(
    parameter int KICK_CYCLES      = 10,
    parameter int KICK_CYCLES_HALF = 18,
    parameter int SETTLE_CYCLES    = 24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        load,
    input  logic [7:0]  code,
    input  logic        half_scale,
    output logic [15:1] th,
    output logic [3:0]  b,
    output logic        en_a,
    output logic        kick,
    output logic        ready,
    output logic        half_a
);

    // Reject counts that the down-counter can't hold
    // A count of 0 would load the counter with all ones and stretch the state to 2^COUNT_WIDTH cycles.
    if (KICK_CYCLES < 1 || KICK_CYCLES_HALF < 1 || SETTLE_CYCLES < 1) begin : check_counts
        $error("mendac_ctrl: KICK_CYCLES, KICK_CYCLES_HALF and SETTLE_CYCLES must be at least 1");
    end

    localparam int LONGEST_KICK = KICK_CYCLES > KICK_CYCLES_HALF ? KICK_CYCLES : KICK_CYCLES_HALF;
    localparam int LONGEST      = LONGEST_KICK > SETTLE_CYCLES ? LONGEST_KICK : SETTLE_CYCLES;
    localparam int COUNT_WIDTH  = $clog2(LONGEST + 1);

    typedef enum logic [1:0] {
        OFF,
        KICK,
        SETTLE,
        READY
    } state_t;

    logic [7:0]             next_code;
    logic                   next_half;
    logic [15:1]            th_next;
    logic [7:0]             held_code;
    logic                   held_half;
    logic                   held;
    logic                   awake;
    logic                   off;
    logic                   wake_meta;
    state_t                 state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;

    // Pick a new load over a held one
    assign next_code = load ? code : held_code;
    assign next_half = load ? half_scale : held_half;

    // Decode the thermometer lines
    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            th_next[k] = next_code[7:4] >= 4'(k);
        end
    end

    // Hold the decoded code and the range
    // The range switches the array's bias, so half_a changes only at an edge that keeps the sequencer in OFF.
    // A load that changes the range while awake waits, with its code, for the next such edge: the wake
    // synchroniser gives one before en_a rises.
    assign awake = state_next != OFF;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            th        <= '0;
            b         <= '0;
            half_a    <= 1'b0;
            held_code <= '0;
            held_half <= 1'b0;
            held      <= 1'b0;
        end else if (!awake) begin
            if (load || held) begin
                th     <= th_next;
                b      <= next_code[3:0];
                half_a <= next_half;
                held   <= 1'b0;
            end
        end else if (load) begin
            if (half_scale == half_a) begin
                th   <= th_next;
                b    <= code[3:0];
                held <= 1'b0;
            end else begin
                held_code <= code;
                held_half <= half_scale;
                held      <= 1'b1;
            end
        end
    end

    // Power down without a clock
    // Keep the control active high. Verilator starts every net at 0 and sees no
    // edge at time zero, so an active-low control held from the start would be
    // missed until the first clock edge.
    assign off = pd | ~rst_n;

    // Synchronise the wake
    // The state register and en_a form the second stage, so OFF is left on the
    // second clock edge after the release.
    always_ff @(posedge clk or posedge off) begin
        if (off) begin
            wake_meta <= 1'b1;
        end else begin
            wake_meta <= 1'b0;
        end
    end

    // Sequence the wake
    // half_a can't change at the edge that leaves OFF, so it sets the kick of this wake.
    always_comb begin
        state_next = state;
        count_next = count;

        case (state)
            OFF: begin
                if (!wake_meta) begin
                    state_next = KICK;
                    count_next = half_a ? COUNT_WIDTH'(KICK_CYCLES_HALF - 1) : COUNT_WIDTH'(KICK_CYCLES - 1);
                end
            end

            KICK: begin
                if (count == '0) begin
                    state_next = SETTLE;
                    count_next = COUNT_WIDTH'(SETTLE_CYCLES - 1);
                end else begin
                    count_next = count - 1'b1;
                end
            end

            SETTLE: begin
                if (count == '0) begin
                    state_next = READY;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            default: ;
        endcase
    end

    // Register the state and its outputs
    always_ff @(posedge clk or posedge off) begin
        if (off) begin
            state <= OFF;
            count <= '0;
            en_a  <= 1'b0;
            kick  <= 1'b0;
            ready <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            en_a  <= state_next != OFF;
            kick  <= state_next == KICK;
            ready <= state_next == READY;
        end
    end

endmodule
