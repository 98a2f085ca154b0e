// ============================================================================
// stimulus.sv   tester outputs written out as an event table
// ============================================================================

`timescale 1ps/1ps

// Runs the tester open loop and writes every change of its outputs, so that a
// deck with the logic as cells can replay them from sources. The read-back
// pins are tied off, so the tester's own verdicts mean nothing here.
module domgain_stimulus #(
    parameter         PROGRAM       = "retention",
    parameter integer PERIOD_PS     = 12000,
    parameter integer START_PS      = 20000,
    parameter integer FIRST_PASS    = 0,
    parameter integer LAST_PASS     = 3,
    parameter integer WBL_HIGH      = 0,
    parameter integer DISTURB_READS = 20,
    parameter integer PRESET        = 0
);

    logic       CLK, RST_N, REQ, WE, MARGIN, WBL_HOLD;
    logic [3:0] ADDR;
    logic [1:0] WDATA;
    string      path;
    integer     table_file;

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
        .CLK, .RST_N, .REQ, .WE, .ADDR, .WDATA, .MARGIN, .WBL_HOLD,
        .RDATA (2'b00),
        .VALID (1'b0),
        .CMP   (1'b0)
    );

    initial begin
        if (!$value$plusargs("table=%s", path)) path = "stimulus.txt";
        table_file = $fopen(path, "w");
        $fwrite(table_file, "time_ps clk rst_n req we addr3 addr2 addr1 addr0 wdata1 wdata0 margin wbl_hold\n");
    end

    always @(CLK, RST_N, REQ, WE, ADDR, WDATA, MARGIN, WBL_HOLD)
        $fwrite(table_file, "%0t %b %b %b %b %b %b %b %b %b %b %b %b\n", $time, CLK, RST_N, REQ, WE,
                ADDR[3], ADDR[2], ADDR[1], ADDR[0], WDATA[1], WDATA[0], MARGIN, WBL_HOLD);

    final $fclose(table_file);

endmodule
