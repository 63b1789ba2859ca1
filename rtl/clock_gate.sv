// kea-rail clock gate

`timescale 1ns / 1ps

// A register group that holds its value in a cycle gets no clock edge in that
// cycle, so its flip-flops' clock pins and the wiring after the gate stay
// still. The enable is taken while clk is low and held while it is high, so
// gclk has no glitch; it must be steady before clk rises, as a flip-flop's D
// input must.
module clock_gate (
    input  logic clk,
    input  logic en,
    output logic gclk
);

`ifdef SYNTHESIS
    // the kit's integrated clock gate, a latch and an AND gate in one cell,
    // which timing analysis and clock tree synthesis know as a gate
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
    logic en_held;

    always_latch
        if (!clk)
            en_held = en;

    assign gclk = clk & en_held;
`endif

endmodule
