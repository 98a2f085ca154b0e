// ============================================================================
// cosim_rtl.sv   d_cosim top: tester and sequencer RTL
// ============================================================================

`timescale 1ps/1ps

// ngspice's Icarus bridge stalls on a port wider than 32 bits, and
// vlnggen reorders ports, so the column side is one vector each way.
module domgain_cosim_rtl #(
    parameter         PROGRAM       = "pattern",
    parameter integer PERIOD_PS     = 12000,
    parameter integer START_PS      = 20000,
    parameter integer FIRST_PASS    = 0,
    parameter integer LAST_PASS     = 3,
    parameter integer WBL_HIGH      = 0,
    parameter integer DISTURB_READS = 20,
    parameter integer PRESET        = 0
) (
    // rest bit1 bit0
    input  logic [2:0]  from_column,
    // CLK sel[15:0] go write_en margin_en t[3:1]; CLK only marks the edges
    // that register results, for the capture margin
    output logic [22:0] to_column
);

    logic       CLK, RST_N, REQ, WE, MARGIN, WBL_HOLD, VALID, CMP;
    logic [3:0] ADDR;
    logic [1:0] WDATA, RDATA;

    domgain_tester #(
        .PROGRAM       (PROGRAM),
        .PERIOD_PS     (PERIOD_PS),
        .START_PS      (START_PS),
        .FIRST_PASS    (FIRST_PASS),
        .LAST_PASS     (LAST_PASS),
        .WBL_HIGH      (WBL_HIGH),
        .DISTURB_READS (DISTURB_READS),
        .PRESET        (PRESET)
    ) tester (
        .CLK, .RST_N, .REQ, .WE, .ADDR, .WDATA, .MARGIN, .WBL_HOLD, .RDATA, .VALID, .CMP
    );

    assign to_column[22] = CLK;

    domgain_sequencer sequencer (
        .CLK, .RST_N, .REQ, .WE, .ADDR, .WDATA, .MARGIN, .RDATA, .VALID, .CMP,
        .rest      (from_column[2]),
        .bit1      (from_column[1]),
        .bit0      (from_column[0]),
        .sel       (to_column[21:6]),
        .go        (to_column[5]),
        .write_en  (to_column[4]),
        .margin_en (to_column[3]),
        .t         (to_column[2:0])
    );

endmodule
