// ============================================================================
// cosim_cells.sv   d_cosim top: tester alone, logic as cells
// ============================================================================

`timescale 1ps/1ps

module domgain_cosim_cells #(
    parameter         PROGRAM       = "pattern",
    parameter integer PERIOD_PS     = 12000,
    parameter integer START_PS      = 20000,
    parameter integer FIRST_PASS    = 0,
    parameter integer LAST_PASS     = 3,
    parameter integer WBL_HIGH      = 0,
    parameter integer DISTURB_READS = 20,
    parameter integer PRESET        = 0
) (
    // RDATA[1] RDATA[0] VALID CMP
    input  logic [3:0]  from_logic,
    // CLK RST_N REQ WE ADDR[3:0] WDATA[1:0] MARGIN
    output logic [10:0] to_logic
);

    // WBL_HOLD reaches the retention deck through the recorded stimulus only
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
        .CLK      (to_logic[10]),
        .RST_N    (to_logic[9]),
        .REQ      (to_logic[8]),
        .WE       (to_logic[7]),
        .ADDR     (to_logic[6:3]),
        .WDATA    (to_logic[2:1]),
        .MARGIN   (to_logic[0]),
        .WBL_HOLD (),
        .RDATA    (from_logic[3:2]),
        .VALID    (from_logic[1]),
        .CMP      (from_logic[0])
    );

endmodule
