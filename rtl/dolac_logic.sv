// ----------------------------------------------------------------------------
// dolac_logic.sv  start-up sequencer, calibration and lock detection
// ----------------------------------------------------------------------------

module dolac_logic (
    input  logic       clk,
    input  logic       fbclk,
    input  logic       rst_n,

    // register port
    input  logic       sel,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    // analog side
    input  logic       amp_lo,
    input  logic       amp_hi,
    input  logic       amp_set,
    input  logic       phase_wide,
    output logic       bias_en,
    output logic       aac_en,
    output logic [3:0] trim,
    output logic [4:0] band,
    output logic       cp_hold,

    // status
    output logic       locked,
    output logic       lol,
    output logic       no_band,
    output logic       no_clock
);

    // ========================================================================
    // Timing in clk cycles (125 MHz)
    // ========================================================================

    localparam logic [12:0] BIAS_LAST      = 13'd124;     // 1 us
    localparam logic [12:0] AMP_TIMEOUT    = 13'd6249;    // 50 us
    localparam logic [12:0] CLOSE_LAST     = 13'd124;     // 1 us
    localparam logic [9:0]  WINDOW_LAST    = 10'd127;     // 128-cycle window
    localparam logic [9:0]  SEARCH_SETTLE  = 10'd64;
    localparam logic [9:0]  SEARCH_LAST    = 10'd575;     // settling, then 512 cycles counted
    localparam logic [2:0]  LOCK_WINDOWS   = 3'd4;
    localparam logic [4:0]  WIDE_LIMIT     = 5'd16;     // net samples outside the phase window

    // fbclk counts in one 128-cycle window that pass as a running oscillator
    localparam logic [10:0] AMP_COUNT_MIN  = 11'd112;
    localparam logic [10:0] AMP_COUNT_MAX  = 11'd144;

    localparam logic [4:0] BAND_START = 5'd16;
    localparam logic [3:0] TRIM_START = 4'd8;

    // ========================================================================
    // States
    // ========================================================================

    localparam logic [2:0] S_BIAS     = 3'd0;
    localparam logic [2:0] S_AMP      = 3'd1;
    localparam logic [2:0] S_TRIM     = 3'd2;
    localparam logic [2:0] S_SEARCH   = 3'd3;
    localparam logic [2:0] S_CLOSE    = 3'd4;
    localparam logic [2:0] S_LOCKED   = 3'd5;
    localparam logic [2:0] S_NO_BAND  = 3'd6;
    localparam logic [2:0] S_NO_CLOCK = 3'd7;

    // ========================================================================
    // Reset synchroniser
    // ========================================================================

    logic [1:0] reset_pipe;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign rst_sync_n = reset_pipe[1];

    // ========================================================================
    // Reference watchdog
    // ========================================================================

    logic stopped;
    logic stop_seen;

    dolac_watchdog watchdog (
        .fbclk     (fbclk),
        .fb_rst_n  (rst_n),
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .stopped   (stopped),
        .stop_seen (stop_seen)
    );

    // ========================================================================
    // fbclk count and amplitude flags
    // ========================================================================

    logic [1:0] delta;

    dolac_fbcount counter (
        .fbclk    (fbclk),
        .fb_rst_n (rst_n),
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .delta    (delta)
    );

    logic [1:0] flags_meta;
    logic [1:0] flags;
    logic       set_meta;
    logic       set_sync;
    logic       wide_meta;
    logic       wide;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            {wide_meta, set_meta, flags_meta} <= 4'b0000;
            {wide, set_sync, flags}           <= 4'b0000;
        end else begin
            {wide_meta, set_meta, flags_meta} <= {phase_wide, amp_set, amp_hi, amp_lo};
            {wide, set_sync, flags}           <= {wide_meta, set_meta, flags_meta};
        end
    end

    // ========================================================================
    // Registers
    // ========================================================================

    logic        restart;
    logic [9:0]  target;
    logic [2:0]  state;
    logic        trim_miss;
    logic [11:0] difference;
    logic [7:0]  difference_view;
    logic        lock_held;
    logic        ref_lost;

    dolac_regs registers (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .sel        (sel),
        .we         (we),
        .addr       (addr),
        .wdata      (wdata),
        .rdata      (rdata),
        .restart    (restart),
        .target     (target),
        .ref_lost   (ref_lost),
        .stop_seen  (stop_seen),
        .state      (state),
        .locked     (lock_held),
        .lol        (lol),
        .no_band    (no_band),
        .no_clock   (no_clock),
        .trim_miss  (trim_miss),
        .band       (band),
        .trim       (trim),
        .difference (difference_view)
    );

    always_comb begin
        if ($signed(difference) > 12'sd127)
            difference_view = 8'h7f;
        else if ($signed(difference) < -12'sd128)
            difference_view = 8'h80;
        else
            difference_view = difference[7:0];
    end

    // ========================================================================
    // Datapath
    // ========================================================================

    logic [12:0] timer;
    logic [9:0]  phase;
    logic [10:0] window_count;
    logic [10:0] count_now;

    assign count_now = window_count + {9'd0, delta};

    // fb/4 minus ref/4 since cp_hold was released, saturated
    logic [11:0] difference_next;
    logic [12:0] difference_sum;

    assign difference_sum = {difference[11], difference} + {11'd0, delta} - 13'd1;

    always_comb begin
        if (difference_sum[12] != difference_sum[11])
            difference_next = difference_sum[12] ? 12'h800 : 12'h7ff;
        else
            difference_next = difference_sum[11:0];
    end

    logic [11:0] reference;
    logic [11:0] deviation;
    logic        moved;

    assign deviation = difference - reference;
    assign moved     = ($signed(deviation) >= 12'sd2) || ($signed(deviation) <= -12'sd2);

    // Samples outside the pfd's phase window count up and those inside count down,
    // so a phase that slips through the window now and then still reaches the limit.
    logic [4:0] wide_count;
    logic       wide_seen;
    logic       slipped;

    assign slipped = wide && (wide_count == WIDE_LIMIT - 5'd1);

    // amplitude flags unchanged through a window
    logic [1:0] flags_last;
    logic       flags_moved;

    // band search
    logic [4:0]  search_bit;
    logic [4:0]  search_base;
    logic        neighbour;
    logic        neighbour_high;
    logic [10:0] saved_count;
    logic        search_keep;
    logic [4:0]  low_band;
    logic [10:0] low_count;
    logic [10:0] high_count;
    logic        pick_high;
    logic        below_band_0;

    assign search_keep = (count_now < {1'b0, target});

    assign low_band    = neighbour_high ? band - 5'd1 : band;
    assign low_count   = neighbour_high ? saved_count : count_now;
    assign high_count  = neighbour_high ? count_now : saved_count;

    assign pick_high    = ($signed({1'b0, high_count}) - $signed({2'b0, target}))
                        < ($signed({2'b0, target}) - $signed({1'b0, low_count}));
    assign below_band_0 = (low_band == 5'd0) && (low_count > {1'b0, target});

    // trim search, the trial bit and the code kept after it
    logic [3:0] trim_bit;
    logic [3:0] trim_kept;
    logic [2:0] lock_windows;

    assign trim_kept = set_sync ? trim : (trim & ~trim_bit);

    // ========================================================================
    // Sequencer
    // ========================================================================

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state          <= S_BIAS;
            timer          <= '0;
            phase          <= '0;
            window_count   <= '0;
            flags_last     <= 2'b00;
            flags_moved    <= 1'b0;
            trim           <= TRIM_START;
            trim_bit       <= 4'b1000;
            trim_miss      <= 1'b0;
            band           <= BAND_START;
            search_bit     <= 5'b10000;
            search_base    <= '0;
            neighbour      <= 1'b0;
            neighbour_high <= 1'b0;
            saved_count    <= '0;
            difference     <= '0;
            reference      <= '0;
            lock_windows   <= '0;
            wide_count     <= '0;
            wide_seen      <= 1'b0;
            lock_held      <= 1'b0;
            lol            <= 1'b0;
        end else if (restart) begin
            state          <= S_BIAS;
            timer          <= '0;
            phase          <= '0;
            window_count   <= '0;
            flags_last     <= 2'b00;
            flags_moved    <= 1'b0;
            trim           <= TRIM_START;
            trim_bit       <= 4'b1000;
            trim_miss      <= 1'b0;
            band           <= BAND_START;
            search_bit     <= 5'b10000;
            search_base    <= '0;
            neighbour      <= 1'b0;
            neighbour_high <= 1'b0;
            saved_count    <= '0;
            difference     <= '0;
            reference      <= '0;
            lock_windows   <= '0;
            wide_count     <= '0;
            wide_seen      <= 1'b0;
            lock_held      <= 1'b0;
            lol            <= 1'b0;
        end else begin
            if (timer != '1)
                timer <= timer + 1'b1;

            case (state)

                // bias settling
                S_BIAS: begin
                    if (timer == BIAS_LAST) begin
                        state        <= S_AMP;
                        timer        <= '0;
                        phase        <= '0;
                        window_count <= '0;
                        flags_last   <= flags;
                        flags_moved  <= 1'b0;
                    end
                end

                // oscillator running and amplitude flags settled
                S_AMP: begin
                    flags_last <= flags;
                    if (phase == WINDOW_LAST) begin
                        phase        <= '0;
                        window_count <= '0;
                        flags_moved  <= 1'b0;
                        if (count_now >= AMP_COUNT_MIN && count_now <= AMP_COUNT_MAX
                                && !flags_moved && flags == flags_last) begin
                            state <= S_TRIM;
                            timer <= '0;
                        end else if (timer >= AMP_TIMEOUT) begin
                            state <= S_NO_CLOCK;
                        end
                    end else begin
                        phase        <= phase + 1'b1;
                        window_count <= count_now;
                        flags_moved  <= flags_moved || (flags != flags_last);
                        if (timer >= AMP_TIMEOUT)
                            state <= S_NO_CLOCK;
                    end
                end

                // amplitude set point, successive approximation from code 8
                // amp_set high keeps the trial bit, since a higher code lowers
                // the amplitude. Code 0 is never a trial, so it gets a window
                // of its own when no bit was kept.
                S_TRIM: begin
                    if (phase == WINDOW_LAST) begin
                        phase <= '0;
                        if (trim_bit == 4'b0000) begin
                            trim_miss    <= !set_sync;
                            state        <= S_SEARCH;
                            band         <= 5'b10000;
                            window_count <= '0;
                        end else if (trim_bit != 4'b0001) begin
                            trim     <= trim_kept | (trim_bit >> 1);
                            trim_bit <= trim_bit >> 1;
                        end else if (trim_kept == 4'd0) begin
                            trim     <= 4'd0;
                            trim_bit <= 4'b0000;
                        end else begin
                            trim         <= trim_kept;
                            trim_miss    <= (trim_kept == 4'd15);
                            state        <= S_SEARCH;
                            band         <= 5'b10000;
                            window_count <= '0;
                        end
                    end else begin
                        phase <= phase + 1'b1;
                    end
                end

                // band search by frequency count with the pump held
                S_SEARCH: begin
                    if (phase < SEARCH_SETTLE) begin
                        phase        <= phase + 1'b1;
                        window_count <= '0;
                    end else if (phase < SEARCH_LAST) begin
                        phase        <= phase + 1'b1;
                        window_count <= count_now;
                    end else begin
                        phase        <= '0;
                        window_count <= '0;
                        if (!neighbour) begin
                            if (search_bit != 5'b00001) begin
                                search_bit  <= search_bit >> 1;
                                search_base <= search_keep ? band : search_base;
                                band        <= (search_keep ? band : search_base) | (search_bit >> 1);
                            end else begin
                                saved_count <= count_now;
                                neighbour   <= 1'b1;
                                if (search_keep && band == 5'd31) begin
                                    state <= S_NO_BAND;
                                end else if (search_keep) begin
                                    neighbour_high <= 1'b1;
                                    band           <= band + 5'd1;
                                end else begin
                                    neighbour_high <= 1'b0;
                                    band           <= band - 5'd1;
                                end
                            end
                        end else begin
                            // keep whichever band of the pair lies nearer the target
                            if (below_band_0) begin
                                state <= S_NO_BAND;
                                band  <= 5'd0;
                            end else begin
                                state      <= S_CLOSE;
                                timer      <= '0;
                                difference <= '0;
                                band       <= pick_high ? low_band + 5'd1 : low_band;
                            end
                        end
                    end
                end

                // pump released, difference counted from here on
                S_CLOSE: begin
                    difference <= difference_next;
                    if (timer == CLOSE_LAST) begin
                        state        <= S_LOCKED;
                        phase        <= '0;
                        reference    <= difference_next;
                        lock_windows <= '0;
                        wide_count   <= '0;
                        wide_seen    <= 1'b0;
                    end
                end

                // lock held while the difference stays within one count and the
                // phase within the window
                S_LOCKED: begin
                    difference <= difference_next;
                    if (wide && wide_count != WIDE_LIMIT)
                        wide_count <= wide_count + 1'b1;
                    else if (!wide && wide_count != '0)
                        wide_count <= wide_count - 1'b1;
                    if (moved || slipped || ref_lost) begin
                        lol       <= 1'b1;
                        lock_held <= 1'b0;
                    end
                    if (phase == WINDOW_LAST) begin
                        phase     <= '0;
                        wide_seen <= 1'b0;
                        if (!moved && !wide && !wide_seen && !lol) begin
                            if (lock_windows != LOCK_WINDOWS)
                                lock_windows <= lock_windows + 1'b1;
                            if (lock_windows >= LOCK_WINDOWS - 3'd1)
                                lock_held <= 1'b1;
                        end
                    end else begin
                        phase     <= phase + 1'b1;
                        wide_seen <= wide_seen || wide;
                    end
                end

                // parked until a restart
                default: begin
                end

            endcase
        end
    end

    // ========================================================================
    // Outputs
    // ========================================================================

    // The watchdog clears locked from the fbclk side, because a stopped
    // reference also stops every clk flop. The held lock is cleared from clk
    // once the reference returns, before stopped falls.
    assign locked = lock_held && !stopped;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            bias_en  <= 1'b0;
            aac_en   <= 1'b0;
            cp_hold  <= 1'b1;
            no_band  <= 1'b0;
            no_clock <= 1'b0;
        end else begin
            bias_en  <= 1'b1;
            aac_en   <= (state != S_BIAS);
            cp_hold  <= (state != S_CLOSE) && (state != S_LOCKED);
            no_band  <= (state == S_NO_BAND);
            no_clock <= (state == S_NO_CLOCK);
        end
    end

endmodule
