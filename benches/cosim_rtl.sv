// ============================================================================
// cosim_rtl.sv   d_cosim top: tester and sequencer RTL
// ============================================================================

`timescale 1ps/1ps

module domgain_cosim_rtl #(
    parameter         PROGRAM   = "pattern",
    parameter integer PERIOD_PS = 4000,
    parameter integer START_PS  = 20000
) (
    // SA_OUT
    input  logic [0:0]  from_column,
    // sel[15:0]
    output logic [15:0] to_rows,
    // rsl_en_n wwl_en wwlr_en rwl_en refsel[2:0] t[3:1]
    // pch_w share_w pch_r share_r pch_b sae force
    output logic [16:0] to_column
);

    // ngspice's Icarus bridge stalls on a port wider than 32 bits, so the
    // controls leave through two ports, rows first

    logic       CLK, RST_N, REQ, WE, MARGIN, VALID, CMP;
    logic [3:0] ADDR;
    logic [1:0] WDATA, RDATA;

    domgain_tester #(
        .PROGRAM   (PROGRAM),
        .PERIOD_PS (PERIOD_PS),
        .START_PS  (START_PS)
    ) tester (
        .CLK, .RST_N, .REQ, .WE, .ADDR, .WDATA, .MARGIN, .RDATA, .VALID, .CMP
    );

    domgain_sequencer sequencer (
        .CLK, .RST_N, .REQ, .WE, .ADDR, .WDATA, .MARGIN, .RDATA, .VALID, .CMP,
        .SA_OUT   (from_column[0]),
        .sel      (to_rows),
        .rsl_en_n (to_column[16]),
        .wwl_en   (to_column[15]),
        .wwlr_en  (to_column[14]),
        .rwl_en   (to_column[13]),
        .refsel   (to_column[12:10]),
        .t        (to_column[9:7]),
        .pch_w    (to_column[6]),
        .share_w  (to_column[5]),
        .pch_r    (to_column[4]),
        .share_r  (to_column[3]),
        .pch_b    (to_column[2]),
        .sae      (to_column[1]),
        .\force   (to_column[0])
    );

endmodule
