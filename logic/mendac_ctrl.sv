// mendac control logic

module mendac_ctrl #(
    parameter int KICK_CYCLES   = 10,
    parameter int SETTLE_CYCLES = 24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        load,
    input  logic [7:0]  code,
    output logic [15:1] th,
    output logic [3:0]  b,
    output logic        en_a,
    output logic        kick,
    output logic        ready
);

    // Reject counts that the down-counter can't hold
    // A count of 0 would load the counter with all ones and stretch the state to 2^COUNT_WIDTH cycles.
    if (KICK_CYCLES < 1 || SETTLE_CYCLES < 1) begin : check_counts
        $error("mendac_ctrl: KICK_CYCLES and SETTLE_CYCLES must be at least 1");
    end

    localparam int LONGEST     = KICK_CYCLES > SETTLE_CYCLES ? KICK_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

    typedef enum logic [1:0] {
        OFF,
        KICK,
        SETTLE,
        READY
    } state_t;

    logic [15:1]            th_next;
    logic                   off;
    logic                   wake_meta;
    state_t                 state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;

    // Decode the thermometer lines
    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            th_next[k] = code[7:4] >= 4'(k);
        end
    end

    // Hold the decoded code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            th <= '0;
            b  <= '0;
        end else if (load) begin
            th <= th_next;
            b  <= code[3:0];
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
    always_comb begin
        state_next = state;
        count_next = count;

        case (state)
            OFF: begin
                if (!wake_meta) begin
                    state_next = KICK;
                    count_next = COUNT_WIDTH'(KICK_CYCLES - 1);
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
