// Every count difference from -8 to 200 through the trim divider, one line each.
module trim_divider_tb;

    logic               refclk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic signed [11:0] count_difference = '0;
    logic               done;
    logic               valid;
    logic [5:0]         trim;

    trim_divider #(.NUMERATOR (2236)) dut (
        .refclk           (refclk),
        .rst_n            (rst_n),
        .start            (start),
        .count_difference (count_difference),
        .done             (done),
        .valid            (valid),
        .trim             (trim)
    );

    always #2 refclk = ~refclk;

    initial begin
        #5 rst_n = 1'b1;
        for (int d = -8; d <= 200; d++) begin
            @(negedge refclk);
            count_difference = 12'(d);
            start = 1'b1;
            @(negedge refclk);
            start = 1'b0;
            while (!done) @(negedge refclk);
            $display("%0d %0d %0d", d, valid, trim);
        end
        $finish;
    end

endmodule
