// ==============================================================================
// sequencer.sv  FA window sequencer with asynchronous power-down
// ==============================================================================

module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    output logic [5:0] RCODE,
    output logic [5:0] GCODE,
    output logic       LOEN_A,
    output logic       LOEN_B,
    output logic       NCEN_A,
    output logic       NCEN_B,
    output logic       AZ_A,
    output logic       AZ_B,
    output logic       GRST,
    output logic       AEN,
    output logic       SAMPLE,
    output logic       BANK,
    output logic       READY
);

    `include "window_table.svh"

    // --------------------------------------------------------------------------
    // Timing constants
    // --------------------------------------------------------------------------

    // The step counter leaves reset at WAKE_START and its wrap starts window
    // 1. With the output register, AEN leads window 1 by 64 - WAKE_START + 1
    // = 38 clocks, the wake-up auto-zero.
    localparam logic [5:0] WAKE_START = 6'd27;
    localparam logic [5:0] LAST_STEP  = 6'd63;

    // --------------------------------------------------------------------------
    // Power-down and reset synchroniser
    // --------------------------------------------------------------------------

    logic enabled;      // EN and RST_N both high
    logic sync_first;
    logic run;          // synchronised release

    assign enabled = EN & RST_N;

    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) begin
            sync_first <= 1'b0;
            run        <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run        <= sync_first;
        end
    end

    // --------------------------------------------------------------------------
    // Step and window state
    // --------------------------------------------------------------------------

    logic [5:0] step;
    logic       running;    // wake-up auto-zero done
    logic       window_b;   // bank B integrates
    logic       valid;      // the idle bank holds a result

    always_ff @(posedge CLK or negedge run) begin
        if (!run) begin
            step     <= WAKE_START;
            running  <= 1'b0;
            window_b <= 1'b1;       // toggles to bank A at window 1
            valid    <= 1'b0;
        end else begin
            step <= step + 6'd1;
            if (step == LAST_STEP) begin
                running  <= 1'b1;
                valid    <= running;
                window_b <= ~window_b;
            end
        end
    end

    // --------------------------------------------------------------------------
    // Output decode
    // --------------------------------------------------------------------------

    logic [5:0] rcode_next;
    logic [5:0] gcode_next;
    logic       loen_a_next;
    logic       loen_b_next;
    logic       ncen_a_next;
    logic       ncen_b_next;
    logic       az_a_next;
    logic       az_b_next;
    logic       grst_next;
    logic       sample_next;
    logic       bank_next;
    logic       idle_az;

    // The idle bank holds in steps 0 to 31 once it has a result, and is
    // auto-zeroed otherwise. In window 1 it stays in the wake-up auto-zero.
    assign idle_az = step[5] | ~valid;

    assign rcode_next  = running ? r_code(step) : 6'd0;
    assign gcode_next  = running ? g_code(step) : 6'd0;
    assign loen_a_next = running & ~window_b;
    assign loen_b_next = running &  window_b;
    assign az_a_next   = ~running | ( window_b & idle_az);
    assign az_b_next   = ~running | (~window_b & idle_az);
    assign grst_next   = ~running | (step == 6'd0);
    assign sample_next = running & valid & ~step[5];
    assign bank_next   = running & ~window_b;

    // The NC mixer's LO stays off while the Gm cells reset in step 0, so the
    // reset transient of the Gm output never reaches an NC integrator. It
    // also turns off one step early, in step 63 where the Gm code is already
    // 0, because the LO and the clock are not related in phase: an enable
    // that falls on an LO edge leaves a runt pulse, which must not fall in
    // the Gm reset.
    assign ncen_a_next = loen_a_next & ~grst_next & (step != LAST_STEP);
    assign ncen_b_next = loen_b_next & ~grst_next & (step != LAST_STEP);

    // --------------------------------------------------------------------------
    // Output registers
    // --------------------------------------------------------------------------

    logic [5:0] rcode_q;
    logic [5:0] gcode_q;
    logic       loen_a_q;
    logic       loen_b_q;
    logic       ncen_a_q;
    logic       ncen_b_q;
    logic       az_a_q;
    logic       az_b_q;
    logic       grst_q;
    logic       sample_q;
    logic       bank_q;
    logic       ready_q;

    always_ff @(posedge CLK or negedge run) begin
        if (!run) begin
            rcode_q  <= 6'd0;
            gcode_q  <= 6'd0;
            loen_a_q <= 1'b0;
            loen_b_q <= 1'b0;
            ncen_a_q <= 1'b0;
            ncen_b_q <= 1'b0;
            az_a_q   <= 1'b1;
            az_b_q   <= 1'b1;
            grst_q   <= 1'b1;
            sample_q <= 1'b0;
            bank_q   <= 1'b0;
            ready_q  <= 1'b0;
        end else begin
            rcode_q  <= rcode_next;
            gcode_q  <= gcode_next;
            loen_a_q <= loen_a_next;
            loen_b_q <= loen_b_next;
            ncen_a_q <= ncen_a_next;
            ncen_b_q <= ncen_b_next;
            az_a_q   <= az_a_next;
            az_b_q   <= az_b_next;
            grst_q   <= grst_next;
            sample_q <= sample_next;
            bank_q   <= bank_next;
            ready_q  <= running & valid;
        end
    end

    // --------------------------------------------------------------------------
    // Power-down gating
    // --------------------------------------------------------------------------

    // The registers clear through the synchroniser without a clock, but a
    // register that never saw a clear (power-up with EN already low) holds an
    // unknown state. The gates force the power-down state from EN and RST_N
    // directly.
    assign RCODE  = rcode_q & {6{enabled}};
    assign GCODE  = gcode_q & {6{enabled}};
    assign LOEN_A = loen_a_q & enabled;
    assign LOEN_B = loen_b_q & enabled;
    assign NCEN_A = ncen_a_q & enabled;
    assign NCEN_B = ncen_b_q & enabled;
    assign AZ_A   = az_a_q | ~enabled;
    assign AZ_B   = az_b_q | ~enabled;
    assign GRST   = grst_q | ~enabled;
    assign AEN    = run & enabled;
    assign SAMPLE = sample_q & enabled;
    assign BANK   = bank_q & enabled;
    assign READY  = ready_q & enabled;

endmodule
