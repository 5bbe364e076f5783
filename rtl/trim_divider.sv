// Trim from the count difference D: TRIM = round(NUMERATOR / D) - 20, since both loop gains
// scale as (20 + TRIM). The quotient q = floor((2 NUMERATOR + D) / 2D) is found by restoring
// division, one bit a cycle. D below 16, or a quotient outside 20..83, is out of the trim's
// range and gives valid low. NUMERATOR must stay below 8176 so that q fits in nine bits.
module trim_divider #(
    parameter int NUMERATOR = 2236
) (
    input  logic               refclk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [11:0] count_difference,
    output logic               done,
    output logic               valid,
    output logic [5:0]         trim
);

    localparam int LEAST_DIFFERENCE = 16;
    localparam int TRIM_OFFSET      = 20;

    logic        busy;
    logic [3:0]  index;
    logic [8:0]  quotient;
    logic [15:0] remainder;
    logic [20:0] divisor;
    logic [8:0]  quotient_next;
    logic        fits;

    assign fits          = {5'd0, remainder} >= divisor;
    assign quotient_next = quotient | (fits ? 9'(1) << index : 9'd0);

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            valid     <= 1'b0;
            trim      <= '0;
            index     <= '0;
            quotient  <= '0;
            remainder <= '0;
            divisor   <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                valid <= 1'b0;
                if (count_difference < 12'(LEAST_DIFFERENCE)) begin
                    done <= 1'b1;
                end else begin
                    busy      <= 1'b1;
                    index     <= 4'd8;
                    quotient  <= '0;
                    remainder <= 16'(2 * NUMERATOR) + 16'(count_difference);
                    divisor   <= 21'(count_difference) << 9;
                end
            end else if (busy) begin
                quotient <= quotient_next;
                if (fits)
                    remainder <= remainder - divisor[15:0];
                divisor <= divisor >> 1;
                if (index == 4'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    if (quotient_next >= 9'(TRIM_OFFSET) && quotient_next <= 9'(TRIM_OFFSET + 63)) begin
                        valid <= 1'b1;
                        trim  <= 6'(quotient_next - 9'(TRIM_OFFSET));
                    end
                end else begin
                    index <= index - 4'd1;
                end
            end
        end
    end

endmodule
