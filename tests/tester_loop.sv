// ============================================================================
// tester_loop.sv   tester, sequencer RTL and timer stand-in in a loop
// ============================================================================

`timescale 1ps/1ps

module tester_loop #(
    parameter         PROGRAM       = "pattern",
    parameter integer PERIOD_PS     = 12000,
    parameter integer FIRST_PASS    = 0,
    parameter integer LAST_PASS     = 3,
    parameter integer WBL_HIGH      = 0,
    parameter integer PRESET        = 0,
    parameter integer ACCESS_PS     = 7500,
    parameter integer WRONG_ROW     = -1
);

    logic        CLK, RST_N, REQ, WE, MARGIN, WBL_HOLD, VALID, CMP;
    logic [3:0]  ADDR;
    logic [1:0]  WDATA, RDATA;
    logic [15:0] sel;
    logic        go, write_en, margin_en, rest, bit1, bit0;
    logic [3:1]  t;

    domgain_tester #(
        .PROGRAM    (PROGRAM),
        .PERIOD_PS  (PERIOD_PS),
        .FIRST_PASS (FIRST_PASS),
        .LAST_PASS  (LAST_PASS),
        .WBL_HIGH   (WBL_HIGH),
        .PRESET     (PRESET)
    ) tester (.*);

    domgain_sequencer sequencer (.*);

    timer_standin #(.ACCESS_PS(ACCESS_PS), .WRONG_ROW(WRONG_ROW)) column (.*);

    // ------------------------------------------------------------------------
    // Bench outputs
    // ------------------------------------------------------------------------

    integer  clock_edges_held = 0;
    realtime hold_fell = 0, hold_lead = 1.0e12;

    always @(posedge CLK) begin
        if (WBL_HOLD === 1'b1) clock_edges_held++;
        if (hold_fell > 0 && $realtime - hold_fell < hold_lead) hold_lead = $realtime - hold_fell;
        hold_fell = 0;
    end

    always @(negedge WBL_HOLD) hold_fell = $realtime;

    final begin
        $display("stand_in_errors = %0d", column.errors);
        $display("accesses = %0d", column.accesses);
        $display("wbl_hold_edges = %0d", clock_edges_held);
        if (hold_lead < 1.0e12) $display("wbl_hold_lead_ps = %0d", hold_lead);
        for (integer k = 0; k < column.accesses; k++)
            $display("access %0d %0d %0d %0d", column.served_time[k], column.served_mode[k], column.served_row[k],
                     column.served_level[k]);
    end

endmodule
