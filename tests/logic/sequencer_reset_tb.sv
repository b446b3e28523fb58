// ==============================================================================
// sequencer_reset_tb.sv  known outputs from power-up and after reset
// ==============================================================================

`timescale 1ns / 1fs

module sequencer_reset_tb;

    `include "sequencer_harness.svh"

    // Samples every output half a period after each edge.
    task automatic known_for(input int edges, input string label);
        for (int edge_number = 0; edge_number < edges; edge_number++) begin
            @(posedge CLK);
            #(PERIOD_NS / 2.0);
            check_known($sformatf("%s, edge %0d", label, edge_number + 1));
        end
    endtask

    localparam int WAKE_EDGES = 2 + 38;

    initial begin

        // Power-up with no clock
        EN    = 1'b0;
        RST_N = 1'b0;
        #1;
        check_power_down("power-up, EN and RST_N low, no clock");

        RST_N = 1'b1;
        #1;
        check_power_down("RST_N released, EN low, no clock");

        // Clock with EN low
        clock_run = 1'b1;
        clocks(5);
        #(PERIOD_NS / 4.0);
        check_power_down("EN low, 5 clocks");

        // Wake-up from a register state set only by the power-up clear
        EN = 1'b1;
        known_for(WAKE_EDGES + 2 * STEPS + 5, "first wake-up");
        check(AEN === 1'b1 && READY === 1'b1, "first wake-up reaches READY");

        // RST_N low between edges, held for 3 clocks
        #(0.3);
        RST_N = 1'b0;
        #(0.1);
        check_power_down("RST_N low between edges");
        clocks(3);
        #(0.1);
        check_power_down("RST_N low, 3 clocks");

        // Release and run again
        RST_N = 1'b1;
        known_for(WAKE_EDGES + 2 * STEPS + 5, "after reset");
        check(AEN === 1'b1 && READY === 1'b1, "after reset, READY");

        // Reset at the clock edge itself
        @(posedge CLK);
        RST_N = 1'b0;
        #(0.1);
        check_power_down("RST_N low at a clock edge");
        RST_N = 1'b1;
        known_for(WAKE_EDGES + STEPS, "after reset at an edge");

        summary("sequencer_reset_tb");
    end

    initial begin
        #(20000);
        failed++;
        $display("FAIL  time-out");
        summary("sequencer_reset_tb");
    end

endmodule
