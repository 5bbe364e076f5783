// Lock by phase. While armed, difference counts divided minus reference edges from the moment
// the loop closed. LOCK rises once it has held for HOLD_CYCLES reference cycles, and the value is
// stored then. Any later move of one from the stored value, which is what a single cycle slip
// gives, or a stopped reference clears LOCK and sets the sticky LOL. behind says that the
// divided clock has fallen behind the stored value, or behind zero before lock.
module lock_detector #(
    parameter int HOLD_CYCLES = 256,
    parameter int DIFF_WIDTH  = 12
) (
    input  logic                         refclk,
    input  logic                         rst_n,
    input  logic                         arm,
    input  logic [3:0]                   div_edges,
    input  logic                         missing,
    input  logic                         clear_lol,
    output logic                         lock,
    output logic                         lol,
    output logic                         lost,
    output logic                         behind,
    output logic signed [DIFF_WIDTH-1:0] difference
);

    localparam int WIDE = DIFF_WIDTH + 1;
    localparam logic signed [DIFF_WIDTH:0] MOST  = (1 <<< (DIFF_WIDTH - 1)) - 1;
    localparam logic signed [DIFF_WIDTH:0] LEAST = -(1 <<< (DIFF_WIDTH - 1));

    logic signed [DIFF_WIDTH-1:0] stored;
    logic signed [DIFF_WIDTH:0]   sum;
    logic signed [DIFF_WIDTH:0]   drift;
    logic [8:0]                   held;
    logic                         moved;
    logic                         held_long;

    assign sum       = WIDE'(difference) + WIDE'($signed({1'b0, div_edges})) - WIDE'(1);
    assign drift     = WIDE'(difference) - WIDE'(stored);
    assign moved     = drift >= WIDE'(1) || drift <= -WIDE'(1);
    assign behind    = drift < WIDE'(0);
    assign held_long = held == 9'(HOLD_CYCLES - 1) && div_edges == 4'd1;

    // running edge difference
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            difference <= '0;
            held       <= '0;
        end else if (!arm) begin
            difference <= '0;
            held       <= '0;
        end else begin
            if (sum > MOST)
                difference <= MOST[DIFF_WIDTH-1:0];
            else if (sum < LEAST)
                difference <= LEAST[DIFF_WIDTH-1:0];
            else
                difference <= sum[DIFF_WIDTH-1:0];

            if (div_edges != 4'd1)
                held <= '0;
            else if (held != 9'(HOLD_CYCLES - 1))
                held <= held + 9'd1;
        end
    end

    // LOCK and the sticky LOL
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            lock   <= 1'b0;
            lol    <= 1'b0;
            lost   <= 1'b0;
            stored <= '0;
        end else begin
            lost <= 1'b0;
            if (clear_lol)
                lol <= 1'b0;

            if (!arm) begin
                lock   <= 1'b0;
                stored <= '0;
            end else if (lock) begin
                if (moved || missing) begin
                    lock <= 1'b0;
                    lol  <= 1'b1;
                    lost <= 1'b1;
                end
            end else if (held_long && !missing) begin
                lock   <= 1'b1;
                stored <= difference;
            end
        end
    end

endmodule
