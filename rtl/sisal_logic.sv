// Control logic of SISAL: brings the loop up (bias wait, band search, trim, acquisition), watches
// the lock by phase and holds the register block. Everything runs on REFCLK except the divided
// edge counter and the reference watchdog, which run on DIVCLK.
module sisal_logic #(
    parameter int TRIM_NUMERATOR = 2075
) (
    input  logic        refclk,
    input  logic        divclk,
    input  logic        rst_n,

    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,

    output logic        en,
    output logic        preset,
    output logic [1:0]  psel,
    output logic [4:0]  band,
    output logic [5:0]  trim,
    output logic [4:0]  ndiv,

    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    logic               ref_rst_n;
    logic               div_rst_n;

    logic [3:0]         count_gray;
    logic               ref_missing;
    logic [2:0]         heartbeat;
    logic [3:0]         div_edges;
    logic               missing;
    logic               missing_ack;

    logic               enable;
    logic               auto_relock;
    logic               manual;
    logic               restart;
    logic               ndiv_write;
    logic               clear_lol;
    logic [4:0]         manual_band;
    logic [5:0]         manual_trim;

    logic               arm;
    logic               locked;
    logic               lol_sticky;
    logic               lost;
    logic               behind;
    logic signed [11:0] difference;

    logic               divide_start;
    logic               divide_done;
    logic               divide_valid;
    logic [5:0]         divided_trim;
    logic signed [11:0] count_difference;
    logic               busy;
    logic [3:0]         state;

    // The watchdog's flag acts on the outputs directly, since nothing on REFCLK moves while the
    // reference is stopped.
    assign lock = locked && !ref_missing;
    assign lol  = lol_sticky || (ref_missing && locked);

    reset_sync ref_reset (
        .clk        (refclk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    reset_sync div_reset (
        .clk        (divclk),
        .rst_n      (rst_n),
        .rst_sync_n (div_rst_n)
    );

    divided_counter counter (
        .divclk        (divclk),
        .rst_n         (div_rst_n),
        .ref_heartbeat (heartbeat),
        .missing_ack   (missing_ack),
        .count_gray    (count_gray),
        .ref_missing   (ref_missing)
    );

    edge_tracker tracker (
        .refclk      (refclk),
        .rst_n       (ref_rst_n),
        .count_gray  (count_gray),
        .ref_missing (ref_missing),
        .heartbeat   (heartbeat),
        .div_edges   (div_edges),
        .missing     (missing),
        .missing_ack (missing_ack)
    );

    lock_detector detector (
        .refclk     (refclk),
        .rst_n      (ref_rst_n),
        .arm        (arm),
        .div_edges  (div_edges),
        .missing    (missing),
        .clear_lol  (clear_lol),
        .lock       (locked),
        .lol        (lol_sticky),
        .lost       (lost),
        .behind     (behind),
        .difference (difference)
    );

    trim_divider #(
        .NUMERATOR (TRIM_NUMERATOR)
    ) divider (
        .refclk           (refclk),
        .rst_n            (ref_rst_n),
        .start            (divide_start),
        .count_difference (count_difference),
        .done             (divide_done),
        .valid            (divide_valid),
        .trim             (divided_trim)
    );

    sequencer control (
        .refclk           (refclk),
        .rst_n            (ref_rst_n),
        .enable           (enable),
        .auto_relock      (auto_relock),
        .manual           (manual),
        .restart          (restart),
        .ndiv_write       (ndiv_write),
        .manual_band      (manual_band),
        .manual_trim      (manual_trim),
        .div_edges        (div_edges),
        .missing          (missing),
        .lock             (locked),
        .lost             (lost),
        .behind           (behind),
        .divide_start     (divide_start),
        .count_difference (count_difference),
        .divide_done      (divide_done),
        .divide_valid     (divide_valid),
        .divided_trim     (divided_trim),
        .en               (en),
        .preset           (preset),
        .psel             (psel),
        .band             (band),
        .trim             (trim),
        .arm              (arm),
        .cal_fail         (cal_fail),
        .busy             (busy),
        .state_code       (state)
    );

    registers block (
        .refclk           (refclk),
        .rst_n            (ref_rst_n),
        .address          (address),
        .write_data       (write_data),
        .write            (write),
        .read_data        (read_data),
        .enable           (enable),
        .auto_relock      (auto_relock),
        .manual           (manual),
        .restart          (restart),
        .ndiv_write       (ndiv_write),
        .clear_lol        (clear_lol),
        .ndiv             (ndiv),
        .manual_band      (manual_band),
        .manual_trim      (manual_trim),
        .band             (band),
        .trim             (trim),
        .lock             (lock),
        .lol              (lol),
        .cal_fail         (cal_fail),
        .busy             (busy),
        .state            (state),
        .count_difference (count_difference)
    );

endmodule
