// Register block on REFCLK: writes take effect on the rising edge with write high, reads are
// combinational from address.
module registers #(
    parameter logic [4:0] RESET_NDIV = 5'd24
) (
    input  logic               refclk,
    input  logic               rst_n,
    input  logic [2:0]         address,
    input  logic [15:0]        write_data,
    input  logic               write,
    output logic [15:0]        read_data,

    output logic               enable,
    output logic               auto_relock,
    output logic               manual,
    output logic               restart,
    output logic               ndiv_write,
    output logic               clear_lol,
    output logic [4:0]         ndiv,
    output logic [4:0]         manual_band,
    output logic [5:0]         manual_trim,

    input  logic [4:0]         band,
    input  logic [5:0]         trim,
    input  logic               lock,
    input  logic               lol,
    input  logic               cal_fail,
    input  logic               busy,
    input  logic [3:0]         state,
    input  logic signed [11:0] count_difference
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] NDIV   = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] TRIM   = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] COUNT  = 3'd5;

    logic ndiv_error;
    logic ndiv_in_range;

    assign ndiv_in_range = write_data >= 16'd12 && write_data <= 16'd24;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            auto_relock <= 1'b0;
            manual      <= 1'b0;
            restart     <= 1'b0;
            ndiv_write  <= 1'b0;
            clear_lol   <= 1'b0;
            ndiv        <= RESET_NDIV;
            ndiv_error  <= 1'b0;
            manual_band <= 5'd16;
            manual_trim <= 6'd32;
        end else begin
            restart    <= 1'b0;
            ndiv_write <= 1'b0;
            clear_lol  <= 1'b0;

            if (write) begin
                case (address)
                    CTRL: begin
                        enable      <= write_data[0];
                        auto_relock <= write_data[1];
                        manual      <= write_data[2];
                        restart     <= write_data[3];
                    end
                    NDIV: begin
                        if (ndiv_in_range) begin
                            ndiv       <= write_data[4:0];
                            ndiv_error <= 1'b0;
                            ndiv_write <= 1'b1;
                        end else begin
                            ndiv_error <= 1'b1;
                        end
                    end
                    BAND:    manual_band <= write_data[4:0];
                    TRIM:    manual_trim <= write_data[5:0];
                    STATUS:  clear_lol   <= write_data[1];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (address)
            CTRL:    read_data = {12'd0, 1'b0, manual, auto_relock, enable};
            NDIV:    read_data = {ndiv_error, 10'd0, ndiv};
            BAND:    read_data = {11'd0, band};
            TRIM:    read_data = {10'd0, trim};
            STATUS:  read_data = {8'd0, state, busy, cal_fail, lol, lock};
            COUNT:   read_data = 16'(count_difference);
            default: read_data = '0;
        endcase
    end

endmodule
