// ----------------------------------------------------------------------------
// dolac_watchdog.sv  lost reference watchdog in the fbclk domain
// ----------------------------------------------------------------------------

module dolac_watchdog (
    input  logic fbclk,
    input  logic fb_rst_n,
    input  logic clk,
    input  logic rst_n,
    output logic stopped,
    output logic stop_seen
);

    // ========================================================================
    // Limits in fbclk cycles
    // ========================================================================

    // One heartbeat level lasts two clk periods, so fbclk below 2.5 times clk
    // samples it at most six times. A seventh sample of the same level means
    // that clk has stopped.
    localparam logic [2:0] QUIET_LIMIT  = 3'd6;
    localparam logic [2:0] RESUME_BEATS = 3'd4;

    // ========================================================================
    // clk domain heartbeat
    // ========================================================================

    // The heartbeat toggles every second clk cycle and not every cycle,
    // because fbclk runs at the frequency of clk in lock and, at a phase near
    // zero, would sample a toggle each cycle on its metastable edge.
    logic [1:0] beat_count;
    logic       heartbeat;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            beat_count <= '0;
        else
            beat_count <= beat_count + 1'b1;
    end

    assign heartbeat = beat_count[1];

    // ========================================================================
    // fbclk domain
    // ========================================================================

    // reset released on fbclk
    logic [1:0] fb_reset_pipe;
    logic       fb_rst_sync_n;

    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n)
            fb_reset_pipe <= 2'b00;
        else
            fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};
    end

    assign fb_rst_sync_n = fb_reset_pipe[1];

    // heartbeat synchroniser
    logic beat_meta;
    logic beat_sync;
    logic beat_last;
    logic beat_edge;

    assign beat_edge = beat_sync ^ beat_last;

    // Counting starts at the first heartbeat edge, so a reset released while
    // clk is still held in its own reset is not taken for a lost reference.
    logic       armed;
    logic [2:0] quiet;
    logic [2:0] beats;

    always_ff @(posedge fbclk or negedge fb_rst_sync_n) begin
        if (!fb_rst_sync_n) begin
            beat_meta <= 1'b0;
            beat_sync <= 1'b0;
            beat_last <= 1'b0;
            armed     <= 1'b0;
            quiet     <= '0;
            beats     <= '0;
            stopped   <= 1'b0;
        end else begin
            beat_meta <= heartbeat;
            beat_sync <= beat_meta;
            beat_last <= beat_sync;

            // fbclk cycles since the last heartbeat edge
            if (beat_edge) begin
                armed <= 1'b1;
                quiet <= '0;
            end else if (armed && quiet != QUIET_LIMIT) begin
                quiet <= quiet + 1'b1;
            end

            // stopped holds until clk has run for four heartbeat edges
            if (armed && !beat_edge && quiet == QUIET_LIMIT - 3'd1) begin
                stopped <= 1'b1;
                beats   <= '0;
            end else if (stopped && beat_edge) begin
                beats <= beats + 1'b1;
                if (beats == RESUME_BEATS - 3'd1)
                    stopped <= 1'b0;
            end
        end
    end

    // ========================================================================
    // Back into clk
    // ========================================================================

    logic stopped_meta;
    logic stopped_sync;
    logic stopped_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stopped_meta <= 1'b0;
            stopped_sync <= 1'b0;
            stopped_last <= 1'b0;
        end else begin
            stopped_meta <= stopped;
            stopped_sync <= stopped_meta;
            stopped_last <= stopped_sync;
        end
    end

    assign stop_seen = stopped_sync && !stopped_last;

endmodule
