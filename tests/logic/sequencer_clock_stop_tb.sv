// ==============================================================================
// sequencer_clock_stop_tb.sv  power-down with the clock stopped mid-window
// ==============================================================================

`timescale 1ns / 1fs

module sequencer_clock_stop_tb;

    `include "sequencer_harness.svh"

    localparam int WINDOW_1 = 2 + 38;

    // Starts the clock and raises EN; window n step s then lies at edge
    // WINDOW_1 + (n - 1) * STEPS + s.
    task automatic wake();
        RST_N     = 1'b1;
        clock_run = 1'b1;
        @(negedge CLK);
        EN = 1'b1;
    endtask

    // Stops the clock after the given edge, at its high or low level.
    task automatic stop_after(input int edges, input bit stop_high);
        clocks(edges);
        if (stop_high) begin
            #(PERIOD_NS / 4.0);
            clock_run = 1'b0;
        end else begin
            @(negedge CLK);
            clock_run = 1'b0;
        end
        #(20);
    endtask

    // Lowers EN (or RST_N) with the clock stopped and checks at once and
    // 50 ns later.
    task automatic power_down(input bit by_reset, input string label);
        if (by_reset) RST_N = 1'b0;
        else          EN    = 1'b0;
        #(0.05);
        check_power_down({label, ", at once"});
        #(50);
        check_power_down({label, ", 50 ns later"});
    endtask

    initial begin
        EN    = 1'b0;
        RST_N = 1'b1;
        #1;

        // Window 3 step 20, bank A integrating, clock stopped low
        wake();
        stop_after(WINDOW_1 + 2 * STEPS + 20, 1'b0);
        check(CLK === 1'b0 && LOEN_A === 1'b1 && RCODE !== 6'd0 && SAMPLE === 1'b1 && AEN === 1'b1,
              "window 3 step 20 active before EN falls");
        power_down(1'b0, "window 3 step 20, clock low, EN low");

        // Window 4 step 40, bank B integrating, bank A auto-zero, clock stopped high
        wake();
        stop_after(WINDOW_1 + 3 * STEPS + 40, 1'b1);
        check(CLK === 1'b1 && LOEN_B === 1'b1 && GCODE !== 6'd0 && READY === 1'b1,
              "window 4 step 40 active before EN falls");
        power_down(1'b0, "window 4 step 40, clock high, EN low");

        // Wake-up auto-zero, clock stopped low
        wake();
        stop_after(20, 1'b0);
        check(AEN === 1'b1 && LOEN_A === 1'b0, "wake-up auto-zero active before EN falls");
        power_down(1'b0, "wake-up auto-zero, clock low, EN low");

        // Window 2 step 0, Gm reset, by RST_N
        wake();
        stop_after(WINDOW_1 + STEPS, 1'b0);
        check(GRST === 1'b1 && LOEN_B === 1'b1, "window 2 step 0 active before RST_N falls");
        power_down(1'b1, "window 2 step 0, clock low, RST_N low");

        // EN back high with the clock still stopped: the synchroniser holds
        // the power-down state until the clock returns.
        RST_N = 1'b1;
        EN    = 1'b1;
        #(50);
        check_power_down("EN high again, clock stopped");

        summary("sequencer_clock_stop_tb");
    end

    initial begin
        #(20000);
        failed++;
        $display("FAIL  time-out");
        summary("sequencer_clock_stop_tb");
    end

endmodule
