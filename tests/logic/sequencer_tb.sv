// ==============================================================================
// sequencer_tb.sv  self-checking bench of windows, banks and codes
// ==============================================================================

`timescale 1ns / 1fs

module sequencer_tb;

    `include "sequencer_harness.svh"

    // --------------------------------------------------------------------------
    // Expected timing, in clocks after the EN edge
    // --------------------------------------------------------------------------

    localparam int SYNC_CLOCKS = 2;     // reset synchroniser
    localparam int WAKE_CLOCKS = 38;    // wake-up auto-zero
    localparam int WINDOWS     = 6;

    // --------------------------------------------------------------------------
    // Reference model
    // --------------------------------------------------------------------------

    // Expected outputs after rising edge number edge (1 is the first edge
    // after EN rises), in the order of outputs().
    function automatic logic [22:0] expected(input int edge_number);
        int   first;
        int   window;
        int   step;
        logic bank_a;
        logic holds;
        logic [5:0] rcode;
        logic [5:0] gcode;
        logic loen_a, loen_b, ncen_a, ncen_b, az_a, az_b, grst, aen, sample, bank, ready;

        first = SYNC_CLOCKS + WAKE_CLOCKS;
        if (edge_number < SYNC_CLOCKS) return POWER_DOWN;
        if (edge_number < first)
            return {6'd0, 6'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};

        window = (edge_number - first) / STEPS + 1;
        step   = (edge_number - first) % STEPS;
        bank_a = (window % 2) == 1;
        holds  = window >= 2;

        rcode  = r_code(step[5:0]);
        gcode  = g_code(step[5:0]);
        loen_a = bank_a;
        loen_b = !bank_a;
        az_a   = bank_a ? 1'b0 : (step >= 32 || !holds);
        az_b   = bank_a ? (step >= 32 || !holds) : 1'b0;
        grst   = step == 0;
        ncen_a = loen_a && !grst && step != 63;
        ncen_b = loen_b && !grst && step != 63;
        aen    = 1'b1;
        sample = holds && step < 32;
        bank   = bank_a;
        ready  = holds;
        return {rcode, gcode, loen_a, loen_b, ncen_a, ncen_b, az_a, az_b, grst, aen, sample, bank, ready};
    endfunction

    // --------------------------------------------------------------------------
    // Per-signal comparison
    // --------------------------------------------------------------------------

    string names [13] = '{"RCODE", "GCODE", "LOEN_A", "LOEN_B", "NCEN_A", "NCEN_B", "AZ_A", "AZ_B", "GRST", "AEN",
                          "SAMPLE", "BANK", "READY"};
    int    misses[13];

    function automatic logic [5:0] field(input logic [22:0] value, input int index);
        case (index)
            0:       return value[22:17];
            1:       return value[16:11];
            default: return {5'd0, value[12 - index]};
        endcase
    endfunction

    // Compares every output after each edge, half a period later.
    task automatic compare_run(input int edges, input string label);
        logic [22:0] want;
        logic [22:0] have;
        for (int index = 0; index < 13; index++) misses[index] = 0;
        for (int edge_number = 1; edge_number <= edges; edge_number++) begin
            @(posedge CLK);
            #(PERIOD_NS / 2.0);
            want = expected(edge_number);
            have = outputs();
            unknown_outputs += unknown_count();
            for (int index = 0; index < 13; index++)
                if (field(have, index) !== field(want, index)) begin
                    if (misses[index] == 0)
                        $display("      %s %s after edge %0d: %b, expected %b", label, names[index], edge_number,
                                 field(have, index), field(want, index));
                    misses[index]++;
                end
        end
        for (int index = 0; index < 13; index++)
            check(misses[index] == 0, $sformatf("%s: %s differs after %0d edges", label, names[index], misses[index]));
    endtask

    // --------------------------------------------------------------------------
    // Edge times
    // --------------------------------------------------------------------------

    realtime en_time;
    realtime aen_rise, loen_a_rise, loen_b_rise, ready_rise, sample_rise, az_a_fall;
    realtime window_starts[$];

    initial begin
        aen_rise = 0; loen_a_rise = 0; loen_b_rise = 0; ready_rise = 0; sample_rise = 0; az_a_fall = 0;
    end

    always @(posedge AEN)    if (aen_rise    == 0) aen_rise    = $realtime;
    always @(posedge LOEN_A) if (loen_a_rise == 0) loen_a_rise = $realtime;
    always @(posedge LOEN_B) if (loen_b_rise == 0) loen_b_rise = $realtime;
    always @(posedge READY)  if (ready_rise  == 0) ready_rise  = $realtime;
    always @(posedge SAMPLE) if (sample_rise == 0) sample_rise = $realtime;
    always @(negedge AZ_A)   if (az_a_fall   == 0) az_a_fall   = $realtime;
    always @(posedge GRST)   if (EN === 1'b1) window_starts.push_back($realtime);

    // Wake-up order: no LO gate and no code before the block enable and the
    // auto-zero, checked on every output change.
    int order_misses = 0;

    always @(LOEN_A or LOEN_B or RCODE or GCODE or AEN or AZ_A or AZ_B)
        if (EN === 1'b1 && (LOEN_A === 1'b1 || LOEN_B === 1'b1 || RCODE !== 6'd0 || GCODE !== 6'd0) && AEN !== 1'b1) begin
            if (order_misses == 0) $display("      LO gate or code active with AEN low at %0t ps", $realtime * 1000.0);
            order_misses++;
        end

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    int edges_total;

    initial begin
        RST_N = 1'b1;
        EN    = 1'b0;
        clock_run = 1'b1;
        #1;
        check_power_down("before EN");

        // First wake-up, EN between clock edges
        edges_total = SYNC_CLOCKS + WAKE_CLOCKS + WINDOWS * STEPS;
        #(18.3);
        EN = 1'b1;
        en_time = $realtime;
        compare_run(edges_total, "run 1");

        check(aen_rise > en_time + 1.0 * PERIOD_NS && aen_rise < en_time + 2.0 * PERIOD_NS,
              $sformatf("AEN %0.3f ns after EN, expected within the second clock", aen_rise - en_time));
        check(loen_a_rise - aen_rise > 37.9 * PERIOD_NS && loen_a_rise - aen_rise < 38.1 * PERIOD_NS,
              $sformatf("LOEN_A %0.3f ns after AEN, expected 38 clocks", loen_a_rise - aen_rise));
        check(az_a_fall == loen_a_rise, "AZ_A falls with the LOEN_A rise");
        check(loen_b_rise - loen_a_rise > 249.9 && loen_b_rise - loen_a_rise < 250.1,
              $sformatf("window length %0.3f ns, expected 250 ns", loen_b_rise - loen_a_rise));
        check(ready_rise == loen_b_rise, "READY rises at the start of window 2");
        check(sample_rise == loen_b_rise, "first SAMPLE at the start of window 2");
        check(window_starts.size() == WINDOWS,
              $sformatf("GRST rises %0d times, expected %0d", window_starts.size(), WINDOWS));
        for (int index = 1; index < window_starts.size(); index++)
            check(window_starts[index] - window_starts[index - 1] > 249.9 && window_starts[index] - window_starts[index - 1] < 250.1,
                  $sformatf("GRST rise %0d after %0.3f ns, expected 250 ns", index, window_starts[index] - window_starts[index - 1]));
        check(order_misses == 0, $sformatf("wake-up order broken %0d times", order_misses));
        $display("      AEN at %0.3f ns, first AZ_A fall at %0.3f ns, READY at %0.3f ns after EN",
                 aen_rise - en_time, az_a_fall - en_time, ready_rise - en_time);

        // EN low with the clock running acts before the next edge
        @(posedge CLK);
        #(0.4);
        EN = 1'b0;
        #(0.1);
        check_power_down("EN low between edges");
        clocks(3);
        #(0.1);
        check_power_down("EN low after 3 clocks");

        // Second wake-up repeats the first
        aen_rise = 0; loen_a_rise = 0; loen_b_rise = 0; ready_rise = 0; sample_rise = 0; az_a_fall = 0;
        @(negedge CLK);
        EN = 1'b1;
        compare_run(SYNC_CLOCKS + WAKE_CLOCKS + 3 * STEPS, "run 2");

        // RST_N low acts like EN low
        #(0.7);
        RST_N = 1'b0;
        #(0.1);
        check_power_down("RST_N low between edges");

        summary("sequencer_tb");
    end

    initial begin
        #(60000);
        failed++;
        $display("FAIL  time-out");
        summary("sequencer_tb");
    end

endmodule
