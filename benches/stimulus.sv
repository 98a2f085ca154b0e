// ============================================================================
// stimulus.sv   tester inputs written out as an event table
// ============================================================================

`timescale 1ps/1ps

// Runs the tester open loop and writes every change of its outputs, so that a
// deck with the logic as cells can replay them from sources. The read-back
// pins are tied off; the tester's own verdicts are meaningless here.
module domgain_stimulus #(
    parameter         PROGRAM   = "retention",
    parameter integer PERIOD_PS = 4000,
    parameter integer START_PS  = 20000
);

    logic       CLK, RST_N, REQ, WE, MARGIN;
    logic [3:0] ADDR;
    logic [1:0] WDATA;
    string      path;
    integer     table_file;

    domgain_tester #(
        .PROGRAM   (PROGRAM),
        .PERIOD_PS (PERIOD_PS),
        .START_PS  (START_PS)
    ) tester (
        .CLK, .RST_N, .REQ, .WE, .ADDR, .WDATA, .MARGIN,
        .RDATA (2'b00),
        .VALID (1'b0),
        .CMP   (1'b0)
    );

    initial begin
        if (!$value$plusargs("table=%s", path)) path = "stimulus.txt";
        table_file = $fopen(path, "w");
        $fwrite(table_file, "time_ps clk rst_n req we addr3 addr2 addr1 addr0 wdata1 wdata0 margin\n");
    end

    always @(CLK, RST_N, REQ, WE, ADDR, WDATA, MARGIN)
        $fwrite(table_file, "%0t %b %b %b %b %b %b %b %b %b %b %b\n", $time, CLK, RST_N, REQ, WE,
                ADDR[3], ADDR[2], ADDR[1], ADDR[0], WDATA[1], WDATA[0], MARGIN);

    final $fclose(table_file);

endmodule
