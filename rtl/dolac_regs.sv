// ----------------------------------------------------------------------------
// dolac_regs.sv  register block of the DOLAC control logic
// ----------------------------------------------------------------------------

module dolac_regs (
    input  logic        clk,
    input  logic        rst_n,

    // register port
    input  logic        sel,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    output logic [7:0]  rdata,

    // to the sequencer
    output logic        restart,
    output logic [9:0]  target,
    output logic        ref_lost,

    // from the watchdog
    input  logic        stop_seen,

    // from the sequencer
    input  logic [2:0]  state,
    input  logic        locked,
    input  logic        lol,
    input  logic        no_band,
    input  logic        no_clock,
    input  logic        trim_miss,
    input  logic [4:0]  band,
    input  logic [3:0]  trim,
    input  logic [7:0]  difference
);

    // ========================================================================
    // Map
    // ========================================================================

    localparam logic [3:0] ADDR_CONTROL   = 4'h0;
    localparam logic [3:0] ADDR_STATUS    = 4'h1;
    localparam logic [3:0] ADDR_FLAGS     = 4'h2;
    localparam logic [3:0] ADDR_BAND      = 4'h3;
    localparam logic [3:0] ADDR_TRIM      = 4'h4;
    localparam logic [3:0] ADDR_TARGET_LO = 4'h5;
    localparam logic [3:0] ADDR_TARGET_HI = 4'h6;
    localparam logic [3:0] ADDR_DIFF      = 4'h7;

    localparam logic [9:0] TARGET_RESET   = 10'd512;

    // ========================================================================
    // Writes
    // ========================================================================

    logic write;
    assign write = sel && we;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart <= 1'b0;
            target  <= TARGET_RESET;
        end else begin
            restart <= write && (addr == ADDR_CONTROL) && wdata[0];
            if (write && addr == ADDR_TARGET_LO)
                target[7:0] <= wdata;
            if (write && addr == ADDR_TARGET_HI)
                target[9:8] <= wdata[1:0];
        end
    end

    // ref_lost is sticky. It is set when the watchdog's stop reaches clk,
    // which happens only once the reference has returned. A restart (a write
    // of 1 to CONTROL bit 0) or a reset clears it, and a write to FLAGS does not.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ref_lost <= 1'b0;
        else
            ref_lost <= stop_seen || (ref_lost && !restart);
    end

    // ========================================================================
    // Reads
    // ========================================================================

    always_comb begin
        rdata = 8'h00;
        if (sel) begin
            case (addr)
                ADDR_STATUS:    rdata = {5'b0, state};
                ADDR_FLAGS:     rdata = {2'b0, ref_lost, trim_miss, no_clock, no_band, lol, locked};
                ADDR_BAND:      rdata = {3'b0, band};
                ADDR_TRIM:      rdata = {4'b0, trim};
                ADDR_TARGET_LO: rdata = target[7:0];
                ADDR_TARGET_HI: rdata = {6'b0, target[9:8]};
                ADDR_DIFF:      rdata = difference;
                default:        rdata = 8'h00;
            endcase
        end
    end

endmodule
