// ==============================================================================
// sequencer_cosim.sv  sequencer with vector ports for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim maps its first node to the most significant bit of a vector, so
// each vector lists the ports in the order of the sequencer_cosim subcircuit.
module sequencer_cosim (
    input  wire [2:0]  digital_in,
    output wire [22:0] digital_out
);

    wire [5:0] rcode;
    wire [5:0] gcode;
    wire       loen_a;
    wire       loen_b;
    wire       ncen_a;
    wire       ncen_b;
    wire       az_a;
    wire       az_b;
    wire       grst;
    wire       aen;
    wire       sample;
    wire       bank;
    wire       ready;

    sequencer sequencer (
        .CLK    (digital_in[2]),
        .RST_N  (digital_in[1]),
        .EN     (digital_in[0]),
        .RCODE  (rcode),
        .GCODE  (gcode),
        .LOEN_A (loen_a),
        .LOEN_B (loen_b),
        .NCEN_A (ncen_a),
        .NCEN_B (ncen_b),
        .AZ_A   (az_a),
        .AZ_B   (az_b),
        .GRST   (grst),
        .AEN    (aen),
        .SAMPLE (sample),
        .BANK   (bank),
        .READY  (ready)
    );

    // RCODE0 first, so bit 0 of each code takes the highest position.
    assign digital_out = {rcode[0], rcode[1], rcode[2], rcode[3], rcode[4], rcode[5],
                          gcode[0], gcode[1], gcode[2], gcode[3], gcode[4], gcode[5],
                          loen_a, loen_b, ncen_a, ncen_b, az_a, az_b, grst, aen, sample, bank, ready};

endmodule
