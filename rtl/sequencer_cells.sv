// ============================================================================
// sequencer_cells.sv   fixed cells of the sequencer's glitch-free paths
// ============================================================================
//
// Each module stands for exactly one sg13g2_stdcell cell and is replaced by it
// in synthesis (flow/sequencer_cells_map.v), so the logic optimiser never
// restructures a latch, a clock gate or a gate that drives a latch enable,
// a reset or go. Glitch freedom rests on that structure.

`timescale 1ps/1ps

// ----------------------------------------------------------------------------
// Storage
// ----------------------------------------------------------------------------

// sg13g2_dlhrq_1
module domgain_latch (
    input  logic d,
    input  logic gate,
    input  logic reset_n,
    output logic q
);
    always_latch
        if (!reset_n)  q = 1'b0;
        else if (gate) q = d;
endmodule

// sg13g2_dllrq_1
module domgain_latch_low (
    input  logic d,
    input  logic gate_n,
    input  logic reset_n,
    output logic q
);
    always_latch
        if (!reset_n)    q = 1'b0;
        else if (!gate_n) q = d;
endmodule

// sg13g2_dllr_1
module domgain_latch_low_dual (
    input  logic d,
    input  logic gate_n,
    input  logic reset_n,
    output logic q,
    output logic q_n
);
    always_latch
        if (!reset_n)    q = 1'b0;
        else if (!gate_n) q = d;

    assign q_n = ~q;
endmodule

// sg13g2_lgcp_1
module domgain_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gclk = clk & enable_latched;
endmodule

// ----------------------------------------------------------------------------
// Gates
// ----------------------------------------------------------------------------

// sg13g2_inv_1
module domgain_inv (input logic a, output logic y);
    assign y = ~a;
endmodule

// sg13g2_and2_1
module domgain_and2 (input logic a, b, output logic y);
    assign y = a & b;
endmodule

// sg13g2_nor2b_1, b inverted at its input
module domgain_nor2b (input logic a, b_n, output logic y);
    assign y = ~(a | ~b_n);
endmodule

// sg13g2_a21oi_1
module domgain_and_nor (input logic a1, a2, b, output logic y);
    assign y = ~((a1 & a2) | b);
endmodule
