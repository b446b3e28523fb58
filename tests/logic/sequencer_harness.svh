// ==============================================================================
// sequencer_harness.svh  shared sequencer instance, clock and checks
// ==============================================================================

// ------------------------------------------------------------------------------
// Device under test
// ------------------------------------------------------------------------------

localparam realtime PERIOD_NS = 3.90625;
localparam int      STEPS     = 64;

logic       CLK;
logic       RST_N;
logic       EN;
logic [5:0] RCODE;
logic [5:0] GCODE;
logic       LOEN_A;
logic       LOEN_B;
logic       NCEN_A;
logic       NCEN_B;
logic       AZ_A;
logic       AZ_B;
logic       GRST;
logic       AEN;
logic       SAMPLE;
logic       BANK;
logic       READY;

sequencer dut (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .EN     (EN),
    .RCODE  (RCODE),
    .GCODE  (GCODE),
    .LOEN_A (LOEN_A),
    .LOEN_B (LOEN_B),
    .NCEN_A (NCEN_A),
    .NCEN_B (NCEN_B),
    .AZ_A   (AZ_A),
    .AZ_B   (AZ_B),
    .GRST   (GRST),
    .AEN    (AEN),
    .SAMPLE (SAMPLE),
    .BANK   (BANK),
    .READY  (READY)
);

`include "window_table.svh"

// ------------------------------------------------------------------------------
// Clock
// ------------------------------------------------------------------------------

// The clock can be stopped at either level.
logic clock_run = 1'b0;

initial CLK = 1'b0;

always begin
    wait (clock_run);
    #(PERIOD_NS / 2.0) if (clock_run) CLK = ~CLK;
end

task automatic clocks(input int count);
    repeat (count) @(posedge CLK);
endtask

// ------------------------------------------------------------------------------
// Tallies
// ------------------------------------------------------------------------------

int passed          = 0;
int failed          = 0;
int unknown_outputs = 0;

task automatic check(input bit condition, input string label);
    if (condition) begin
        passed++;
    end else begin
        failed++;
        $display("FAIL  %0t ps  %s", $realtime * 1000.0, label);
    end
endtask

// ------------------------------------------------------------------------------
// Output checks
// ------------------------------------------------------------------------------

function automatic logic [22:0] outputs();
    return {RCODE, GCODE, LOEN_A, LOEN_B, NCEN_A, NCEN_B, AZ_A, AZ_B, GRST, AEN, SAMPLE, BANK, READY};
endfunction

// Power-down state, in the order of outputs()
localparam logic [22:0] POWER_DOWN = {6'd0, 6'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};

function automatic int unknown_count();
    logic [22:0] value;
    int          count;
    value = outputs();
    count = 0;
    for (int bit_index = 0; bit_index < 23; bit_index++)
        if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) count++;
    return count;
endfunction

// Fails on any unknown output and on any output away from its power-down
// value; unknown bits also add to unknown_outputs.
task automatic check_power_down(input string label);
    int unknown;
    unknown = unknown_count();
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("%s: %0d unknown outputs (%b)", label, unknown, outputs()));
    check(outputs() === POWER_DOWN, $sformatf("%s: outputs %b, power-down %b", label, outputs(), POWER_DOWN));
endtask

task automatic check_known(input string label);
    int unknown;
    unknown = unknown_count();
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("%s: %0d unknown outputs (%b)", label, unknown, outputs()));
endtask

// $finish_and_return is Icarus's own task: it ends with an exit code and
// no trailing message, so the summary stays the closing line.
task automatic summary(input string name);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%s: %0d passed, %0d failed", name, passed, failed);
    $finish_and_return(failed != 0);
endtask
