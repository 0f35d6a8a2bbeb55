// ----------------------------------------------------------------------------
// reset_tb.sv  unknown-output check of dolac_logic through reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       clk_enable = 1'b1;
    logic       rst_n;
    logic       fbclk_drive;
    logic       fbclk_enable;
    wire        fbclk;
    logic       sel;
    logic       we;
    logic [3:0] addr;
    logic [7:0] wdata;
    logic [7:0] rdata;
    logic       amp_lo;
    logic       amp_hi;
    logic       amp_set;
    logic       phase_wide;
    logic       bias_en;
    logic       aac_en;
    logic [3:0] trim;
    logic [4:0] band;
    logic       cp_hold;
    logic       locked;
    logic       lol;
    logic       no_band;
    logic       no_clock;

    // fbclk floats while stopped
    assign fbclk = fbclk_enable ? fbclk_drive : 1'bz;

    dolac_logic dut (.*);

    // clk stops low with the reference
    always #4 clk = clk_enable ? ~clk : 1'b0;

    // ========================================================================
    // Checker
    // ========================================================================

    int  checks   = 0;
    int  unknown  = 0;
    int  wrong    = 0;
    bit  watching = 1'b0;

    wire [31:0] outputs = {bias_en, aac_en, trim, band, cp_hold, locked, lol,
                           no_band, no_clock, rdata};

    always #0.5 begin
        if (watching) begin
            checks++;
            if ($isunknown(outputs)) begin
                if (unknown < 10)
                    $display("unknown output at %0t: %b", $time, outputs);
                unknown++;
            end
        end
    end

    task automatic expect_reset_values(input string when);
        if ({bias_en, aac_en, trim, band, cp_hold, locked, lol, no_band, no_clock}
                !== {1'b0, 1'b0, 4'd8, 5'd16, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0}) begin
            $display("wrong reset values %s at %0t", when, $time);
            wrong++;
        end
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    initial begin
        rst_n        = 1'b0;
        fbclk_enable = 1'b0;
        fbclk_drive  = 1'b0;
        sel          = 1'b0;
        we           = 1'b0;
        addr         = 4'h0;
        wdata        = 8'h00;
        amp_lo       = 1'b0;
        amp_hi       = 1'b0;
        amp_set      = 1'b0;
        phase_wide   = 1'b0;

        #1 watching = 1'b1;
        expect_reset_values("at power-up");

        // fbclk stopped through reset and after it, until the AMP time-out
        #500 rst_n = 1'b1;
        #52000;
        if (!no_clock) begin
            $display("no_clock not set with fbclk stopped");
            wrong++;
        end

        // reset with fbclk stopped high
        fbclk_drive  = 1'b1;
        fbclk_enable = 1'b1;
        #3 rst_n = 1'b0;
        #1 expect_reset_values("with fbclk stopped high");
        #200 rst_n = 1'b1;

        // fbclk running, flags moving, every register read
        fork
            begin : fb_running
                forever #3.9 fbclk_drive = ~fbclk_drive;
            end
            begin : flags_moving
                forever begin
                    #700 amp_hi = ~amp_hi;
                    #300 amp_lo = ~amp_lo;
                end
            end
            begin : set_moving
                forever #500 amp_set = ~amp_set;
            end
            begin : wide_moving
                forever #2.3 phase_wide = ~phase_wide;
            end
            begin : reads
                sel = 1'b1;
                forever begin
                    @(negedge clk) addr = addr + 4'h1;
                end
            end
        join_none

        #20000 rst_n = 1'b0;
        #1 expect_reset_values("with fbclk running");
        #100 rst_n = 1'b1;
        #5000;

        // reference stopped with fbclk running, FLAGS read before and after
        disable reads;
        addr = 4'h2;
        #20;
        if (rdata[5] !== 1'b0) begin
            $display("reference lost read with clk running");
            wrong++;
        end
        @(negedge clk) clk_enable = 1'b0;
        #2000;
        if (locked !== 1'b0) begin
            $display("locked set with clk stopped");
            wrong++;
        end
        clk_enable = 1'b1;
        #200;
        if (rdata[5] !== 1'b1) begin
            $display("reference lost not read after clk returned");
            wrong++;
        end

        // reset with clk stopped and fbclk running
        @(negedge clk) clk_enable = 1'b0;
        #500 rst_n = 1'b0;
        #1 expect_reset_values("with clk stopped");
        #200 rst_n = 1'b1;
        #500 clk_enable = 1'b1;
        #500;
        if (rdata !== 8'h00) begin
            $display("FLAGS read %b after a reset with clk stopped", rdata);
            wrong++;
        end

        $display("checks = %0d", checks);
        $display("unknown = %0d", unknown);
        $display("wrong = %0d", wrong);
        $finish;
    end

endmodule
