// Start-up sequencer. After the bias wait it searches the band by successive approximation,
// counting divided edges over 64 reference cycles at the middle preset, compares the result with
// the band above, trims the loop gain from the count difference between the low and high presets,
// and closes the loop. Acquisition that does not lock within ACQUIRE_CYCLES, or loses lock before
// they end, hops one band against the drift, at most MAX_HOPS times. Every path ends in LOCKED or
// FAIL, and LOCKED falls to a new acquisition (auto relock) or to HOLD on a loss of lock.
module sequencer #(
    parameter int BIAS_CYCLES    = 75,
    parameter int SETTLE_CYCLES  = 8,
    parameter int SEARCH_CYCLES  = 64,
    parameter int TRIM_CYCLES    = 512,
    parameter int ALIGN_CYCLES   = 64,
    parameter int ACQUIRE_CYCLES = 750,
    parameter int BAND_REACH     = 3,
    parameter int MAX_HOPS       = 2
) (
    input  logic               refclk,
    input  logic               rst_n,

    input  logic               enable,
    input  logic               auto_relock,
    input  logic               manual,
    input  logic               restart,
    input  logic               ndiv_write,
    input  logic [4:0]         manual_band,
    input  logic [5:0]         manual_trim,

    input  logic [3:0]         div_edges,
    input  logic               missing,
    input  logic               lock,
    input  logic               lost,
    input  logic               behind,

    output logic               divide_start,
    output logic signed [11:0] count_difference,
    input  logic               divide_done,
    input  logic               divide_valid,
    input  logic [5:0]         divided_trim,

    output logic               en,
    output logic               preset,
    output logic [1:0]         psel,
    output logic [4:0]         band,
    output logic [5:0]         trim,
    output logic               arm,
    output logic               cal_fail,
    output logic               busy,
    output logic [3:0]         state_code
);

    typedef enum logic [3:0] {
        IDLE         = 4'd0,
        BIAS         = 4'd1,
        SEARCH       = 4'd2,
        CHOOSE_LOWER = 4'd3,
        CHOOSE_UPPER = 4'd4,
        TRIM_LOW     = 4'd5,
        TRIM_HIGH    = 4'd6,
        DIVIDE       = 4'd7,
        ACQUIRE      = 4'd8,
        LOCKED       = 4'd9,
        HOLD         = 4'd10,
        FAIL         = 4'd11
    } state_t;

    typedef enum logic [1:0] {
        SETTLE = 2'd0,
        ALIGN  = 2'd1,
        WINDOW = 2'd2
    } phase_t;

    localparam logic [10:0] TARGET = 11'(SEARCH_CYCLES);

    state_t      state;
    phase_t      phase;
    logic [9:0]  timer;
    logic [10:0] edges;
    logic [2:0]  bit_index;
    logic [10:0] count_lower;
    logic [10:0] count_low;
    logic [1:0]  hops;

    logic        measuring;
    logic        trimming;
    logic        calibrating;
    logic        closed;
    logic [9:0]  window_last;
    logic [10:0] window_count;
    logic        window_done;
    logic [10:0] window_distance;
    logic [10:0] lower_distance;
    logic        keep_lower;
    logic        out_of_reach_lower;
    logic        out_of_reach_chosen;
    logic        cannot_hop;
    logic        start_calibration;

    assign measuring   = state == SEARCH || state == CHOOSE_LOWER || state == CHOOSE_UPPER || trimming;
    assign trimming    = state == TRIM_LOW || state == TRIM_HIGH;
    assign calibrating = measuring || state == DIVIDE;
    assign closed      = (state == ACQUIRE && phase == WINDOW) || state == LOCKED;
    assign window_last = trimming ? 10'(TRIM_CYCLES - 1) : 10'(SEARCH_CYCLES - 1);
    assign window_count = edges + 11'(div_edges);
    assign window_done = measuring && phase == WINDOW && timer == window_last;

    // band choice
    assign window_distance     = window_count > TARGET ? window_count - TARGET : TARGET - window_count;
    assign lower_distance      = count_lower > TARGET ? count_lower - TARGET : TARGET - count_lower;
    assign keep_lower          = lower_distance <= window_distance;
    assign out_of_reach_lower  = window_distance > 11'(BAND_REACH);
    assign out_of_reach_chosen = (keep_lower ? lower_distance : window_distance) > 11'(BAND_REACH);
    assign cannot_hop          = manual || hops == 2'(MAX_HOPS)
                               || (behind && band == 5'd31) || (!behind && band == 5'd0);

    assign start_calibration = state != IDLE && (
          ((restart || ndiv_write) && state != BIAS)
        || (state == BIAS && timer == 10'(BIAS_CYCLES - 1))
        || (missing && calibrating));

    assign arm        = closed;
    assign cal_fail   = state == FAIL;
    assign busy       = state == BIAS || calibrating || state == ACQUIRE;
    assign state_code = state;

    // registered outputs to the analog macro
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            en     <= 1'b0;
            preset <= 1'b1;
            psel   <= 2'b00;
        end else begin
            en     <= state != IDLE;
            preset <= !(closed || state == HOLD);
            psel   <= state == TRIM_LOW ? 2'b01 : state == TRIM_HIGH ? 2'b10 : 2'b00;
        end
    end

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            phase            <= SETTLE;
            timer            <= '0;
            edges            <= '0;
            bit_index        <= '0;
            count_lower      <= '0;
            count_low        <= '0;
            hops             <= '0;
            band             <= 5'd16;
            trim             <= 6'd32;
            count_difference <= '0;
            divide_start     <= 1'b0;
        end else begin
            divide_start <= 1'b0;

            if (!enable) begin
                state <= IDLE;
            end else if (state == IDLE) begin
                state <= BIAS;
                timer <= '0;
            end else if (start_calibration) begin
                phase <= SETTLE;
                timer <= '0;
                hops  <= '0;
                if (manual) begin
                    state <= ACQUIRE;
                    band  <= manual_band;
                    trim  <= manual_trim;
                end else begin
                    state     <= SEARCH;
                    band      <= 5'b10000;
                    bit_index <= 3'd4;
                end
            end else if (missing && state == ACQUIRE) begin
                // the reference stopped: settle and close again with the same band
                phase <= SETTLE;
                timer <= '0;
            end else begin
                case (state)
                    BIAS: timer <= timer + 10'd1;

                    SEARCH, CHOOSE_LOWER, CHOOSE_UPPER, TRIM_LOW, TRIM_HIGH: begin
                        case (phase)
                            SETTLE: begin
                                if (timer == 10'(SETTLE_CYCLES - 1)) begin
                                    if (trimming)
                                        phase <= ALIGN;
                                    else
                                        phase <= WINDOW;
                                    timer <= '0;
                                    edges <= '0;
                                end else begin
                                    timer <= timer + 10'd1;
                                end
                            end

                            // Open the trim window at the sample nearest after a divided edge.
                            // A cycle with no edge means the previous sample was; a cycle with
                            // two means this one is.
                            ALIGN: begin
                                edges <= '0;
                                if (div_edges == 4'd0) begin
                                    phase <= WINDOW;
                                    timer <= 10'd1;
                                end else if (div_edges >= 4'd2 || timer == 10'(ALIGN_CYCLES - 1)) begin
                                    phase <= WINDOW;
                                    timer <= '0;
                                end else begin
                                    timer <= timer + 10'd1;
                                end
                            end

                            default: begin
                                edges <= window_count;
                                timer <= timer + 10'd1;
                            end
                        endcase

                        if (window_done) begin
                            phase <= SETTLE;
                            timer <= '0;
                            case (state)
                                SEARCH: begin
                                    if (window_count > TARGET)
                                        band[bit_index] <= 1'b0;
                                    if (bit_index == 3'd0) begin
                                        state <= CHOOSE_LOWER;
                                    end else begin
                                        band[bit_index - 3'd1] <= 1'b1;
                                        bit_index <= bit_index - 3'd1;
                                    end
                                end

                                CHOOSE_LOWER: begin
                                    count_lower <= window_count;
                                    if (band != 5'd31) begin
                                        band  <= band + 5'd1;
                                        state <= CHOOSE_UPPER;
                                    end else begin
                                        if (out_of_reach_lower)
                                            state <= FAIL;
                                        else
                                            state <= TRIM_LOW;
                                    end
                                end

                                CHOOSE_UPPER: begin
                                    if (keep_lower)
                                        band <= band - 5'd1;
                                    if (out_of_reach_chosen)
                                        state <= FAIL;
                                    else
                                        state <= TRIM_LOW;
                                end

                                TRIM_LOW: begin
                                    count_low <= window_count;
                                    state     <= TRIM_HIGH;
                                end

                                default: begin
                                    count_difference <= 12'(window_count) - 12'(count_low);
                                    divide_start     <= 1'b1;
                                    state            <= DIVIDE;
                                end
                            endcase
                        end
                    end

                    DIVIDE: begin
                        if (divide_done) begin
                            if (divide_valid) begin
                                trim  <= divided_trim;
                                state <= ACQUIRE;
                                phase <= SETTLE;
                                timer <= '0;
                            end else begin
                                state <= FAIL;
                            end
                        end
                    end

                    ACQUIRE: begin
                        timer <= timer + 10'd1;
                        if (phase == SETTLE) begin
                            if (timer == 10'(SETTLE_CYCLES - 1)) begin
                                phase <= WINDOW;
                                timer <= '0;
                            end
                        end else if (lost || (timer == 10'(ACQUIRE_CYCLES - 1) && !lock)) begin
                            // hop one band against the drift
                            if (cannot_hop) begin
                                state <= FAIL;
                            end else begin
                                band  <= behind ? band + 5'd1 : band - 5'd1;
                                hops  <= hops + 2'd1;
                                phase <= SETTLE;
                                timer <= '0;
                            end
                        end else if (timer == 10'(ACQUIRE_CYCLES - 1)) begin
                            state <= LOCKED;
                        end
                    end

                    LOCKED: begin
                        if (lost) begin
                            if (auto_relock) begin
                                state <= ACQUIRE;
                                phase <= SETTLE;
                                timer <= '0;
                                hops  <= '0;
                            end else begin
                                state <= HOLD;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
