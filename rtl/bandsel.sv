// ------------------------------------------------------------------------------
// bandsel.sv   band and capacitor code search by counting
// ------------------------------------------------------------------------------

module bandsel #(
    parameter int EN_WAIT       = 53,   // 1.02 us at 52 MHz: the 1 us floor, over 1.5 times the 367 ns enable settling (ss_cold)
    parameter int BAND_WAIT     = 37,   // 0.71 us at 52 MHz: 1.5 times the 469 ns band-change settling (ss_cold)
    parameter int CODE_WAIT     = 25,   // 0.48 us at 52 MHz: 1.5 times the 315 ns MSB settling (ss_cold)
    parameter int CLOSE_TIMEOUT = 32,   // 0.62 us at 52 MHz: the closed flag needs 3 div_clk and 3 clk_ref cycles
    parameter int REACH_WEIGHT  = 57    // 256 r_lb / (r_lb + r_hb) of the typical model: low band code 0 reaches 24 MHz up, high band code 15 84 MHz down
) (
    input  logic        clk_ref,        // reference clock, up to 52 MHz
    input  logic        rst_n,          // asynchronous reset of both clock domains, active low
    input  logic        en,             // VCO enable; low aborts a search once its enable wait is over
    input  logic        start,          // a rising edge while idle begins a search
    input  logic [11:0] target,         // div_clk count over 256 clk_ref cycles, sampled as the search begins
    input  logic        div_clk,        // VCO / 16, asynchronous to clk_ref
    output logic        band,           // 0 low band, 1 high band; held between searches
    output logic [3:0]  code,           // capacitor code, more code lowers the frequency; held between searches
    output logic        busy,           // high from the start edge to the end of the search
    output logic        done,           // high from the end of a search to the next start edge
    output logic        error           // with done: aborted by en, or a window got no closed flag
);

    // ---------------------------------------------------------------------------
    // constants
    // ---------------------------------------------------------------------------
    localparam int WINDOW    = 256;
    localparam int WAIT_BITS = $clog2(EN_WAIT + BAND_WAIT + CODE_WAIT + 1);
    localparam int TIME_BITS = $clog2(WINDOW + CLOSE_TIMEOUT + 1);

    localparam logic [WAIT_BITS-1:0] EN_TIME    = WAIT_BITS'(EN_WAIT);
    localparam logic [WAIT_BITS-1:0] BAND_TIME  = WAIT_BITS'(BAND_WAIT);
    localparam logic [WAIT_BITS-1:0] CODE_TIME  = WAIT_BITS'(CODE_WAIT);
    localparam logic [WAIT_BITS-1:0] BOTH_TIME  = (BAND_WAIT > CODE_WAIT) ? BAND_TIME : CODE_TIME;
    localparam logic [TIME_BITS-1:0] WINDOW_END = TIME_BITS'(WINDOW - 1);
    localparam logic [TIME_BITS-1:0] TIMEOUT    = TIME_BITS'(CLOSE_TIMEOUT);
    localparam logic [8:0]           WEIGHT     = 9'(REACH_WEIGHT);

    typedef enum logic [2:0] {
        IDLE, WAIT_EN, SETTLE, GATE, CLOSE, EVAL, PICK
    } state_t;

    typedef enum logic [2:0] {
        READ_LB0, READ_HB15, READ_SAR, READ_UPPER, READ_LOWER
    } phase_t;

    // ---------------------------------------------------------------------------
    // div_clk domain: window counter
    // ---------------------------------------------------------------------------
    logic        gate;
    logic        gate_meta, gate_sync, gate_last;
    logic [11:0] count;
    logic        closed;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            count     <= 12'd0;
            closed    <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;

            if (gate_sync && !gate_last)
                count <= 12'd1;
            else if (gate_sync && count != 12'hfff)
                count <= count + 12'd1;

            // The count stops one div_clk edge before closed rises, so it is held when read.
            closed <= !gate_sync && (gate_last || closed);
        end
    end

    // ---------------------------------------------------------------------------
    // clk_ref domain: synchronisers and enable wait
    // ---------------------------------------------------------------------------
    logic                 closed_meta, closed_sync;
    logic                 en_meta, en_sync;
    logic                 start_meta, start_sync, start_last;
    logic [WAIT_BITS-1:0] en_timer;
    logic                 en_ready;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            closed_meta <= 1'b0;
            closed_sync <= 1'b0;
            en_meta     <= 1'b0;
            en_sync     <= 1'b0;
            // start's synchroniser resets high, so a start held through reset is no edge
            start_meta  <= 1'b1;
            start_sync  <= 1'b1;
            start_last  <= 1'b1;
            en_timer    <= '0;
        end else begin
            closed_meta <= closed;
            closed_sync <= closed_meta;
            en_meta     <= en;
            en_sync     <= en_meta;
            start_meta  <= start;
            start_sync  <= start_meta;
            start_last  <= start_sync;

            if (!en_sync)
                en_timer <= '0;
            else if (en_timer != EN_TIME)
                en_timer <= en_timer + 1'b1;
        end
    end

    assign en_ready = en_sync && (en_timer == EN_TIME);

    // ---------------------------------------------------------------------------
    // clk_ref domain: search state
    // ---------------------------------------------------------------------------
    state_t               state, state_next;
    phase_t               phase, phase_next;
    logic [TIME_BITS-1:0] timer, timer_next;
    logic [WAIT_BITS-1:0] settle, settle_next;
    logic                 opened, opened_next;
    logic                 gate_next;
    logic [11:0]          reading, reading_next;
    logic [11:0]          target_held, target_held_next;
    logic [11:0]          count_lb0, count_lb0_next;
    logic [3:0]           kept, kept_next;
    logic [1:0]           bit_index, bit_index_next;
    logic [11:0]          upper, upper_next;
    logic                 upper_valid, upper_valid_next;
    logic [11:0]          lower, lower_next;
    logic                 lower_valid, lower_valid_next;
    logic                 band_next;
    logic [3:0]           code_next;
    logic                 busy_next, done_next, error_next;

    // band threshold, weighted by tuning reach, compared scaled by 256
    logic [11:0] span, rise;
    logic [20:0] span_weighted, rise_scaled;
    logic        above_threshold;

    assign span            = reading - count_lb0;
    assign rise            = target_held - count_lb0;
    assign span_weighted   = span * WEIGHT;
    assign rise_scaled     = {1'b0, rise, 8'd0};
    assign above_threshold = (rise_scaled >= span_weighted);

    // code after the search: kept + 1 (lower frequency) takes the target only within its
    // weighted share of the gap, as the band threshold does. At mid tuning a code reaches
    // far less up than down, so the nearer count can leave the target out of reach.
    logic [11:0] gap, climb;
    logic [20:0] gap_weighted, climb_scaled;
    logic        take_lower;

    assign gap          = upper - lower;
    assign climb        = target_held - lower;
    assign gap_weighted = gap * WEIGHT;
    assign climb_scaled = {1'b0, climb, 8'd0};
    assign take_lower   = (target_held <= lower) || (upper > lower && climb_scaled < gap_weighted);

    // next setting, its settling wait and the SAR trial code
    logic                 set_band;
    logic [3:0]           set_code;
    logic                 set_apply;
    logic [WAIT_BITS-1:0] set_wait;
    logic [WAIT_BITS-1:0] settle_count;
    logic                 sar_keep;
    logic [3:0]           sar_kept;
    logic [3:0]           sar_trial;

    assign settle_count = (settle != '0) ? settle - 1'b1 : '0;
    assign sar_keep     = (reading >= target_held);
    assign sar_kept     = sar_keep ? code : kept;
    assign sar_trial    = sar_kept | (4'd1 << (bit_index - 2'd1));

    always_comb begin
        state_next       = state;
        phase_next       = phase;
        timer_next       = timer;
        settle_next      = settle_count;
        opened_next      = opened;
        gate_next        = gate;
        reading_next     = reading;
        target_held_next = target_held;
        count_lb0_next   = count_lb0;
        kept_next        = kept;
        bit_index_next   = bit_index;
        upper_next       = upper;
        upper_valid_next = upper_valid;
        lower_next       = lower;
        lower_valid_next = lower_valid;
        busy_next        = busy;
        done_next        = done;
        error_next       = error;
        set_band         = band;
        set_code         = code;
        set_apply        = 1'b0;
        set_wait         = '0;

        case (state)
            IDLE: begin
                if (start_sync && !start_last) begin
                    busy_next        = 1'b1;
                    done_next        = 1'b0;
                    error_next       = 1'b0;
                    target_held_next = target;
                    state_next       = WAIT_EN;
                end
            end

            WAIT_EN: begin
                if (en_ready) begin
                    phase_next = READ_LB0;
                    set_band   = 1'b0;
                    set_code   = 4'd0;
                    set_apply  = 1'b1;
                    state_next = SETTLE;
                end
            end

            SETTLE: begin
                if (settle == '0) begin
                    gate_next   = 1'b1;
                    timer_next  = '0;
                    opened_next = 1'b0;
                    state_next  = GATE;
                end
            end

            // A closed flag counts only after it was seen low in this window, so a flag
            // left from the last window is never taken while div_clk is stopped.
            GATE: begin
                opened_next = opened || !closed_sync;
                timer_next  = timer + 1'b1;
                if (timer == WINDOW_END) begin
                    gate_next  = 1'b0;
                    timer_next = '0;
                    state_next = CLOSE;
                end
            end

            CLOSE: begin
                opened_next = opened || !closed_sync;
                timer_next  = timer + 1'b1;
                if (closed_sync && opened) begin
                    reading_next = count;
                    state_next   = EVAL;
                end else if (timer == TIMEOUT) begin
                    busy_next  = 1'b0;
                    done_next  = 1'b1;
                    error_next = 1'b1;
                    state_next = IDLE;
                end
            end

            EVAL: begin
                state_next = SETTLE;
                set_apply  = 1'b1;
                case (phase)
                    READ_LB0: begin
                        count_lb0_next = reading;
                        phase_next     = READ_HB15;
                        set_band       = 1'b1;
                        set_code       = 4'd15;
                    end

                    READ_HB15: begin
                        upper_valid_next = 1'b0;
                        lower_valid_next = 1'b0;
                        kept_next        = 4'd0;
                        bit_index_next   = 2'd3;
                        phase_next       = READ_SAR;
                        set_code         = 4'd8;
                        if (target_held <= count_lb0) begin
                            upper_next       = count_lb0;
                            upper_valid_next = 1'b1;
                            set_band         = 1'b0;
                        end else if (target_held >= reading) begin
                            set_band = 1'b1;
                        end else begin
                            set_band   = above_threshold;
                            set_code   = set_band ? 4'd15 : 4'd0;
                            busy_next  = 1'b0;
                            done_next  = 1'b1;
                            state_next = IDLE;
                        end
                    end

                    READ_SAR: begin
                        kept_next = sar_kept;
                        if (sar_keep) begin
                            upper_next       = reading;
                            upper_valid_next = 1'b1;
                            lower_valid_next = 1'b0;
                        end else if (bit_index == 2'd0) begin
                            lower_next       = reading;
                            lower_valid_next = 1'b1;
                        end
                        if (bit_index != 2'd0) begin
                            bit_index_next = bit_index - 2'd1;
                            set_code       = sar_trial;
                        end else begin
                            set_apply  = 1'b0;
                            state_next = PICK;
                        end
                    end

                    READ_UPPER: begin
                        upper_next       = reading;
                        upper_valid_next = 1'b1;
                        set_apply        = 1'b0;
                        state_next       = PICK;
                    end

                    default: begin
                        lower_next       = reading;
                        lower_valid_next = 1'b1;
                        set_apply        = 1'b0;
                        state_next       = PICK;
                    end
                endcase
            end

            // kept or kept + 1, reading the one the SAR left out
            PICK: begin
                set_apply = 1'b1;
                if (kept == 4'd15 || (upper_valid && lower_valid)) begin
                    set_code   = (kept != 4'd15 && take_lower) ? kept + 4'd1 : kept;
                    busy_next  = 1'b0;
                    done_next  = 1'b1;
                    state_next = IDLE;
                end else if (!upper_valid) begin
                    phase_next = READ_UPPER;
                    set_code   = kept;
                    state_next = SETTLE;
                end else begin
                    phase_next = READ_LOWER;
                    set_code   = kept + 4'd1;
                    state_next = SETTLE;
                end
            end

            default: state_next = IDLE;
        endcase

        // a band change that also moves the code waits for the slower of the two
        set_wait = (set_band != band && set_code != code) ? BOTH_TIME
                 : (set_band != band) ? BAND_TIME : (set_code != code) ? CODE_TIME : '0;
        if (set_apply && set_wait > settle_count)
            settle_next = set_wait;

        // en low ends a search at once, except while it waits for en
        if (state != IDLE && state != WAIT_EN && !en_sync) begin
            set_apply  = 1'b0;
            gate_next  = 1'b0;
            busy_next  = 1'b0;
            done_next  = 1'b1;
            error_next = 1'b1;
            state_next = IDLE;
        end

        band_next = set_apply ? set_band : band;
        code_next = set_apply ? set_code : code;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= READ_LB0;
            timer       <= '0;
            settle      <= '0;
            opened      <= 1'b0;
            gate        <= 1'b0;
            reading     <= 12'd0;
            target_held <= 12'd0;
            count_lb0   <= 12'd0;
            kept        <= 4'd0;
            bit_index   <= 2'd0;
            upper       <= 12'd0;
            upper_valid <= 1'b0;
            lower       <= 12'd0;
            lower_valid <= 1'b0;
            band        <= 1'b0;
            code        <= 4'd0;
            busy        <= 1'b0;
            done        <= 1'b0;
            error       <= 1'b0;
        end else begin
            state       <= state_next;
            phase       <= phase_next;
            timer       <= timer_next;
            settle      <= settle_next;
            opened      <= opened_next;
            gate        <= gate_next;
            reading     <= reading_next;
            target_held <= target_held_next;
            count_lb0   <= count_lb0_next;
            kept        <= kept_next;
            bit_index   <= bit_index_next;
            upper       <= upper_next;
            upper_valid <= upper_valid_next;
            lower       <= lower_next;
            lower_valid <= lower_valid_next;
            band        <= band_next;
            code        <= code_next;
            busy        <= busy_next;
            done        <= done_next;
            error       <= error_next;
        end
    end

endmodule
