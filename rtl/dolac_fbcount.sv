// ----------------------------------------------------------------------------
// dolac_fbcount.sv  fbclk edge counter with Gray crossing into clk
// ----------------------------------------------------------------------------

module dolac_fbcount #(
    parameter int WIDTH = 6
) (
    input  logic       fbclk,
    input  logic       fb_rst_n,
    input  logic       clk,
    input  logic       rst_n,
    output logic [1:0] delta
);

    // ========================================================================
    // fbclk domain
    // ========================================================================

    // The reset is asynchronous because fbclk may be stopped through reset,
    // so the count must not wait for an fbclk edge to become known.
    logic [WIDTH-1:0] count_bin;
    logic [WIDTH-1:0] count_gray;

    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            count_bin  <= '0;
            count_gray <= '0;
        end else begin
            count_bin  <= count_bin + 1'b1;
            count_gray <= (count_bin + 1'b1) ^ ((count_bin + 1'b1) >> 1);
        end
    end

    // ========================================================================
    // clk domain
    // ========================================================================

    // two-flop synchroniser
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= count_gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary
    logic [WIDTH-1:0] sync_bin;

    always_comb begin
        sync_bin[WIDTH-1] = gray_sync[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            sync_bin[i] = sync_bin[i+1] ^ gray_sync[i];
    end

    // edges since the last clk
    logic [WIDTH-1:0] last_bin;
    logic [WIDTH-1:0] step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            last_bin <= '0;
        else
            last_bin <= sync_bin;
    end

    // fbclk stays below twice clk, so at most two edges fall in one clk period
    assign step  = sync_bin - last_bin;
    assign delta = (step > 2) ? 2'd2 : step[1:0];

endmodule
