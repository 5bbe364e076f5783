// Reset test of sisal_logic: every output bit must be known once reset is asserted, and after
// its release, whatever the data pins and clocks do.

module logic_reset;

    localparam int TRIALS = 24;
    localparam int REF_HALF = 2000;

    logic        refclk = 1'b0;
    logic        divclk = 1'b0;
    logic        rst_n = 1'bx;
    logic [2:0]  address;
    logic [15:0] write_data;
    logic        write;
    logic [15:0] read_data;
    logic        en;
    logic        preset;
    logic [1:0]  psel;
    logic [4:0]  band;
    logic [5:0]  trim;
    logic [4:0]  ndiv;
    logic        lock;
    logic        lol;
    logic        cal_fail;

    logic [38:0] outputs;
    logic [38:0] unknown;
    int          div_half;
    int          unknowns;
    int          checks;

    assign outputs = {read_data, en, preset, psel, band, trim, ndiv, lock, lol, cal_fail};

    sisal_logic dut (
        .refclk     (refclk),
        .divclk     (divclk),
        .rst_n      (rst_n),
        .address    (address),
        .write_data (write_data),
        .write      (write),
        .read_data  (read_data),
        .en         (en),
        .preset     (preset),
        .psel       (psel),
        .band       (band),
        .trim       (trim),
        .ndiv       (ndiv),
        .lock       (lock),
        .lol        (lol),
        .cal_fail   (cal_fail)
    );

    always #(REF_HALF) refclk = ~refclk;

    // divided clock from 0.6 to 4 ns a half period, or stopped when div_half is 0
    initial forever begin
        if (div_half == 0) begin
            #(REF_HALF);
        end else begin
            #(div_half) divclk = ~divclk;
        end
    end

    // data pins random or unknown on every edge of either clock
    task automatic scramble(input bit with_write);
        case ($urandom % 3)
            0: begin
                address    = 'x;
                write_data = 'x;
            end
            1: begin
                address    = 3'($urandom);
                write_data = 16'($urandom);
            end
            default: begin
                address    = 3'($urandom);
                write_data = 'x;
            end
        endcase
        write = with_write ? (($urandom % 2) ? 1'bx : 1'($urandom)) : 1'b0;
    endtask

    task automatic look;
        unknown = 'x;
        for (int i = 0; i < 39; i++)
            unknown[i] = $isunknown(outputs[i]);
        checks++;
    endtask

    initial begin
        int seed;
        logic [38:0] seen;

        unknowns = 0;
        checks = 0;
        seed = 7;
        void'($urandom(seed));

        for (int trial = 0; trial < TRIALS; trial++) begin
            div_half = (trial % 4 == 0) ? 0 : 600 + $urandom % 3400;
            seen = '0;
            rst_n = 1'b0;

            // reset held
            repeat (6 + $urandom % 10) begin
                #(100 + $urandom % 1900);
                scramble(1'b1);
                #1;
                look();
                seen |= unknown;
            end

            // release between clock edges, data still wild with write low
            @(negedge refclk);
            #(100 + $urandom % 1500);
            scramble(1'b0);
            rst_n = 1'b1;
            repeat (40) begin
                #(100 + $urandom % 1900);
                scramble(1'b0);
                #1;
                look();
                seen |= unknown;
            end

            for (int i = 0; i < 39; i++)
                unknowns += int'(seen[i]);
            if (seen != '0)
                $display("trial %0d: unknown output bits %b", trial, seen);
        end

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
