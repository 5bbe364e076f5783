// Reference-domain view of the divided clock. The Gray count is taken on the falling edge of
// REFCLK, half a period from the in-lock edge where a sample could dither by one, and again on the
// rising edge before use. div_edges is the number of divided edges in the last reference cycle.
module edge_tracker (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic [3:0] count_gray,
    input  logic       ref_missing,
    output logic [2:0] heartbeat,
    output logic [3:0] div_edges,
    output logic       missing,
    output logic       missing_ack
);

    logic [3:0] gray_fall;
    logic [3:0] gray_rise;
    logic [3:0] count_now;
    logic [3:0] count_last;
    logic [2:0] beat;
    logic [2:0] beat_next;
    logic       missing_meta;

    assign count_now[3] = gray_rise[3];
    assign count_now[2] = count_now[3] ^ gray_rise[2];
    assign count_now[1] = count_now[2] ^ gray_rise[1];
    assign count_now[0] = count_now[1] ^ gray_rise[0];
    assign beat_next    = beat + 3'd1;

    // count sampled off the in-lock edge
    always_ff @(negedge refclk or negedge rst_n) begin
        if (!rst_n)
            gray_fall <= '0;
        else
            gray_fall <= count_gray;
    end

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            gray_rise  <= '0;
            count_last <= '0;
            div_edges  <= '0;
        end else begin
            gray_rise  <= gray_fall;
            count_last <= count_now;
            div_edges  <= count_now - count_last;
        end
    end

    // heartbeat for the watchdog, and the handshake back
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            beat         <= '0;
            heartbeat    <= '0;
            missing_meta <= 1'b0;
            missing      <= 1'b0;
            missing_ack  <= 1'b0;
        end else begin
            beat         <= beat_next;
            heartbeat    <= beat_next ^ (beat_next >> 1);
            missing_meta <= ref_missing;
            missing      <= missing_meta;
            missing_ack  <= missing;
        end
    end

endmodule
