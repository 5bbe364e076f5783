// Divided-clock domain of the control logic: a 4-bit edge counter with a registered Gray output,
// and a watchdog that flags a reference that has stopped. The watchdog watches a Gray heartbeat
// from the reference domain and raises ref_missing after 16 divided cycles without a change; the
// flag holds until the reference domain acknowledges it, so it cannot be missed when REFCLK
// returns.
module divided_counter #(
    parameter int WATCHDOG_CYCLES = 16
) (
    input  logic       divclk,
    input  logic       rst_n,
    input  logic [2:0] ref_heartbeat,
    input  logic       missing_ack,
    output logic [3:0] count_gray,
    output logic       ref_missing
);

    logic [3:0] count;
    logic [3:0] count_next;
    logic [2:0] heartbeat_meta;
    logic [2:0] heartbeat_sync;
    logic [2:0] heartbeat_last;
    logic [1:0] ack_sync;
    logic [4:0] quiet;
    logic       heartbeat_still;

    assign count_next      = count + 4'd1;
    assign heartbeat_still = heartbeat_sync == heartbeat_last;

    // edge counter
    always_ff @(posedge divclk or negedge rst_n) begin
        if (!rst_n) begin
            count      <= '0;
            count_gray <= '0;
        end else begin
            count      <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end
    end

    // reference watchdog
    always_ff @(posedge divclk or negedge rst_n) begin
        if (!rst_n) begin
            heartbeat_meta <= '0;
            heartbeat_sync <= '0;
            heartbeat_last <= '0;
            ack_sync       <= '0;
            quiet          <= '0;
            ref_missing    <= 1'b0;
        end else begin
            heartbeat_meta <= ref_heartbeat;
            heartbeat_sync <= heartbeat_meta;
            heartbeat_last <= heartbeat_sync;
            ack_sync       <= {ack_sync[0], missing_ack};

            if (!heartbeat_still)
                quiet <= '0;
            else if (quiet != 5'(WATCHDOG_CYCLES))
                quiet <= quiet + 5'd1;

            if (ack_sync[1])
                ref_missing <= 1'b0;
            else if (heartbeat_still && quiet == 5'(WATCHDOG_CYCLES - 1))
                ref_missing <= 1'b1;
        end
    end

endmodule
