// ----------------------------------------------------------------------------
// watchdog_tb.sv  lost reference timing over fbclk frequency and phase
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module watchdog_tb;

    localparam real CLK_HALF = 4.0;

    logic clk   = 1'b0;
    logic fbclk = 1'b0;
    logic rst_n = 1'b1;
    logic stopped;
    logic stop_seen;

    dolac_watchdog dut (
        .fbclk     (fbclk),
        .fb_rst_n  (rst_n),
        .clk       (clk),
        .rst_n     (rst_n),
        .stopped   (stopped),
        .stop_seen (stop_seen)
    );

    // ========================================================================
    // Clocks
    // ========================================================================

    bit  clk_run   = 1'b0;
    bit  fb_run    = 1'b0;
    real fb_half   = 4.0;
    real fb_phase  = 0.0;
    real last_rise = 0.0;

    // clk finishes its cycle and stops low
    initial forever begin
        wait (clk_run);
        while (clk_run) begin
            clk       = 1'b1;
            last_rise = $realtime;
            #(CLK_HALF) clk = 1'b0;
            #(CLK_HALF);
        end
    end

    initial forever begin
        wait (fb_run);
        #(fb_phase);
        while (fb_run) begin
            fbclk = 1'b1;
            #(fb_half) fbclk = 1'b0;
            #(fb_half);
        end
    end

    // ========================================================================
    // Checker
    // ========================================================================

    int  trials      = 0;
    int  false_trips = 0;
    int  missed      = 0;
    int  stuck       = 0;
    int  seen        = 0;
    bit  expect_stop = 1'b0;
    real stop_at     = 0.0;
    real worst_lock  = 0.0;
    real worst_any   = 0.0;
    real earliest    = 1.0e9;
    real lock_first  = 1.0e9;

    always @(posedge stopped) begin
        if (!expect_stop) begin
            if (false_trips < 10)
                $display("false trip at %0t, fbclk half period %0.2f ns", $time, fb_half);
            false_trips++;
        end else begin
            stop_at = $realtime;
        end
    end

    always @(posedge clk)
        if (stop_seen)
            seen++;

    task automatic trial(input real half, input real phase);
        real periods;

        clk_run     = 1'b0;
        fb_run      = 1'b0;
        expect_stop = 1'b0;
        #50 rst_n   = 1'b0;
        #10 rst_n   = 1'b1;
        fb_half     = half;
        fb_phase    = phase;
        stop_at     = 0.0;
        fb_run      = 1'b1;
        clk_run     = 1'b1;
        trials++;

        // clk running, then stopped
        #2000;
        expect_stop = 1'b1;
        clk_run     = 1'b0;
        #500;
        if (stop_at == 0.0) begin
            $display("no stop seen, fbclk half period %0.2f ns", half);
            missed++;
        end else begin
            periods = (stop_at - last_rise) / (2.0 * half);
            if (periods > worst_any)
                worst_any = periods;
            if (half == CLK_HALF && periods > worst_lock)
                worst_lock = periods;
            if (half == CLK_HALF && stop_at - last_rise < lock_first)
                lock_first = stop_at - last_rise;
            if (stop_at - last_rise < earliest)
                earliest = stop_at - last_rise;
        end

        // clk back
        clk_run = 1'b1;
        #500;
        if (stopped !== 1'b0) begin
            $display("stopped held after clk returned, fbclk half period %0.2f ns", half);
            stuck++;
        end
    endtask

    // ========================================================================
    // Sweep
    // ========================================================================

    // fbclk from 0.67 to 2.4 times clk, eight phases each
    real halves[11] = '{6.0, 5.0, 4.5, 4.1, 4.0, 3.9, 3.5, 3.0, 2.5, 2.0, 1.67};

    initial begin
        foreach (halves[i])
            for (int k = 0; k < 8; k++)
                trial(halves[i], 2.0 * halves[i] * k / 8.0 + 0.013);

        $display("trials = %0d", trials);
        $display("false_trips = %0d", false_trips);
        $display("missed = %0d", missed);
        $display("stuck = %0d", stuck);
        $display("seen = %0d", seen);
        $display("worst_lock_periods = %0.2f", worst_lock);
        $display("worst_periods = %0.2f", worst_any);
        $display("earliest_ns = %0.2f", earliest);
        $display("earliest_lock_ns = %0.2f", lock_first);
        $finish;
    end

endmodule
