// ============================================================================
// sequencer.sv   write and two-compare read sequencer of the column
// ============================================================================

`timescale 1ps/1ps

module domgain_sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        REQ,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [1:0]  WDATA,
    input  logic        MARGIN,
    input  logic        SA_OUT,
    output logic [1:0]  RDATA,
    output logic        VALID,
    output logic        CMP,
    output logic [15:0] sel,
    output logic        rsl_en_n,
    output logic        wwl_en,
    output logic        wwlr_en,
    output logic        rwl_en,
    output logic [2:0]  refsel,
    output logic [3:1]  t,
    output logic        pch_w,
    output logic        share_w,
    output logic        pch_r,
    output logic        share_r,
    output logic        pch_b,
    output logic        sae,
    output logic        \force
);

    // ------------------------------------------------------------------------
    // Phase counter
    // ------------------------------------------------------------------------
    //
    //   phase        0  1  2  3  4  5  idle
    //   phase03      1  1  1  1  0  0  0     rising edge
    //   phase0145    1  1  0  0  1  1  0     rising edge
    //   phase14      0  1  1  1  1  0  0     falling edge
    //
    // At every phase boundary CLK moves first and the flops follow a
    // clock-to-output later: one flop, or phase03 and phase0145 together at
    // the 3 to 4 boundary and at a start from idle. Each decode below gives,
    // for every code seen in between, the value before or after the boundary.
    // The CLK paths into the decode are at most two gates deep, so they settle
    // before any flop output moves.

    logic clk_n, rst_n_n;
    logic phase03, phase03_n, phase0145, phase0145_n, phase14, phase14_n;
    logic next03, next0145;

    domgain_inv  clock_inv (.a(CLK),   .y(clk_n));
    domgain_inv  reset_inv (.a(RST_N), .y(rst_n_n));

    domgain_mux2 next03_mux   (.a0(REQ), .a1(phase0145),   .s(phase14), .y(next03));
    domgain_mux2 next0145_mux (.a0(REQ), .a1(phase0145_n), .s(phase14), .y(next0145));

    domgain_flop phase03_flop   (.clk(CLK),   .d(next03),   .reset_n(RST_N), .q(phase03),   .q_n(phase03_n));
    domgain_flop phase0145_flop (.clk(CLK),   .d(next0145), .reset_n(RST_N), .q(phase0145), .q_n(phase0145_n));
    domgain_flop phase14_flop   (.clk(clk_n), .d(phase03),  .reset_n(RST_N), .q(phase14),   .q_n(phase14_n));

    // ------------------------------------------------------------------------
    // Input latches
    // ------------------------------------------------------------------------
    //
    // The latches are transparent in phase 0 only. REQ, WE, ADDR, WDATA and
    // MARGIN must be set up before the rising CLK edge that starts an access,
    // and WE, ADDR, WDATA and MARGIN must be held until the falling CLK edge
    // that ends phase 0, plus the delay of open_gate and the latch hold time.
    //
    // read_early and write_data are cleared inside every access and margin_read
    // in idle, so that the outputs that rise in phase 0 start from zero and
    // never show the previous access's mode. read_early takes its data from
    // the pin for the same reason.

    logic       open0, data_open, active, margin_in, we_n;
    logic [3:0] addr, addr_n;
    logic [1:0] write_data;
    logic       write_latched, read, read_early, margin_read, early_reset_n;

    domgain_and3  open_gate   (.a(CLK), .b(phase03), .c(phase14_n), .y(open0));
    domgain_and2  data_gate   (.a(open0), .b(WE), .y(data_open));
    domgain_or2   active_gate (.a(phase0145), .b(phase14), .y(active));
    domgain_inv   we_inv      (.a(WE), .y(we_n));
    domgain_nor2b margin_in_gate (.a(WE), .b_n(MARGIN), .y(margin_in));

    for (genvar i = 0; i < 4; i++) begin : addr_bit
        domgain_latch_dual store (.d(ADDR[i]), .gate(open0), .reset_n(RST_N), .q(addr[i]), .q_n(addr_n[i]));
    end

    domgain_latch_dual write_store  (.d(WE),        .gate(open0), .reset_n(RST_N),         .q(write_latched), .q_n(read));
    domgain_latch      read_store   (.d(we_n),      .gate(open0), .reset_n(early_reset_n), .q(read_early));
    domgain_latch      margin_store (.d(margin_in), .gate(open0), .reset_n(active),        .q(margin_read));

    // data latches open for writes only
    for (genvar i = 0; i < 2; i++) begin : data_bit
        domgain_latch store (.d(WDATA[i]), .gate(data_open), .reset_n(phase03), .q(write_data[i]));
    end

    // row select, predecoded in pairs, static from phase 1
    logic [1:0] pick [4];
    logic [3:0] low_n, high_n;

    for (genvar i = 0; i < 4; i++) begin : addr_pick
        assign pick[i] = {addr[i], addr_n[i]};
    end

    for (genvar code = 0; code < 4; code++) begin : predecode
        domgain_nand2 low_gate  (.a(pick[1][code / 2]), .b(pick[0][code % 2]), .y(low_n[code]));
        domgain_nand2 high_gate (.a(pick[3][code / 2]), .b(pick[2][code % 2]), .y(high_n[code]));
    end

    for (genvar i = 0; i < 16; i++) begin : row
        domgain_nor2 decode (.a(low_n[i % 4]), .b(high_n[i / 4]), .y(sel[i]));
    end

    // ------------------------------------------------------------------------
    // Phase decode
    // ------------------------------------------------------------------------

    logic phase13, share_ok, read23, read45, normal45, compare_n;

    domgain_and2    phase13_gate  (.a(phase03), .b(phase14), .y(phase13));
    domgain_nand3   share_ok_gate (.a(phase03), .b(phase0145), .c(clk_n), .y(share_ok));
    domgain_and3    read23_gate   (.a(read), .b(phase13), .c(phase0145_n), .y(read23));
    domgain_and3    read45_gate   (.a(read), .b(phase03_n), .c(phase0145), .y(read45));
    domgain_nor2b   normal45_gate (.a(margin_read), .b_n(read45), .y(normal45));
    domgain_nor2    compare_gate  (.a(read23), .b(normal45), .y(compare_n));

    // read_early is cleared in phase 3, which raises pch_r at the right edge
    domgain_and_nor early_reset_gate (.a1(read23), .a2(clk_n), .b(rst_n_n), .y(early_reset_n));

    // ------------------------------------------------------------------------
    // Result registers
    // ------------------------------------------------------------------------
    //
    // One gated clock serves the edges that close phases 3 and 5 of a read
    // and the edge after, which clears VALID.

    logic enable, gclk, bit1, bit1_n, bit0, bit1_next, bit0_next;

    domgain_or3        enable_gate (.a(read23), .b(read45), .c(VALID), .y(enable));
    domgain_clock_gate result_gate (.clk(CLK), .enable(enable), .gclk(gclk));

    domgain_mux2 bit1_mux (.a0(bit1), .a1(SA_OUT), .s(read23),   .y(bit1_next));
    domgain_mux2 bit0_mux (.a0(bit0), .a1(SA_OUT), .s(normal45), .y(bit0_next));

    domgain_flop bit1_flop  (.clk(gclk), .d(bit1_next), .reset_n(RST_N), .q(bit1),  .q_n(bit1_n));
    domgain_flop bit0_flop  (.clk(gclk), .d(bit0_next), .reset_n(RST_N), .q(bit0),  .q_n());
    domgain_flop valid_flop (.clk(gclk), .d(read45),    .reset_n(RST_N), .q(VALID), .q_n());

    assign RDATA = {bit1, bit0};

    // ------------------------------------------------------------------------
    // Strobes and selects: one gate and one buffer each
    // ------------------------------------------------------------------------

    logic rsl_gate, wwl_gate, wwlr_gate, rwl_gate, sae_gate, pch_w_gate, share_w_gate;
    logic pch_r_gate, share_r_gate, pch_b_gate;
    logic [2:0] refsel_gate;
    logic [3:1] t_gate;

    domgain_nor2    rsl_en_n_gate  (.a(phase0145),     .b(phase14),                  .y(rsl_gate));
    domgain_and2    wwl_en_gate    (.a(write_latched), .b(phase13),                  .y(wwl_gate));
    domgain_and2    wwlr_en_gate   (.a(read_early),    .b(phase0145),                .y(wwlr_gate));
    domgain_nor2    rwl_en_gate    (.a(CLK),           .b(compare_n),                .y(rwl_gate));
    domgain_nor2    sae_gate_cell  (.a(CLK),           .b(compare_n),                .y(sae_gate));
    domgain_nand3   pch_w_gate_c   (.a(write_latched), .b(phase14),   .c(share_ok),  .y(pch_w_gate));
    domgain_and3    share_w_gate_c (.a(write_latched), .b(phase14),   .c(share_ok),  .y(share_w_gate));
    domgain_nand2   pch_r_gate_c   (.a(read_early),    .b(phase14),                  .y(pch_r_gate));
    domgain_and3    share_r_gate_c (.a(read_early),    .b(phase0145), .c(phase14),   .y(share_r_gate));
    domgain_and_nor pch_b_gate_c   (.a1(read45),       .a2(clk_n),    .b(read23),    .y(pch_b_gate));

    // R23 and R01 settle in phase 4 after bit 1 is registered, and a start
    // from idle can flick them; the RWL drivers gate them with rwl_en, which
    // is low then
    domgain_and2    r23_gate       (.a(normal45),      .b(bit1),                     .y(refsel_gate[2]));
    domgain_and_or  r12_gate       (.a1(read),         .a2(phase13),  .b(read_early), .y(refsel_gate[1]));
    domgain_and2    r01_gate       (.a(normal45),      .b(bit1_n),                   .y(refsel_gate[0]));

    domgain_or2     t1_gate        (.a(write_data[1]), .b(write_data[0]),            .y(t_gate[1]));
    assign t_gate[2] = write_data[1];
    domgain_and2    t3_gate        (.a(write_data[1]), .b(write_data[0]),            .y(t_gate[3]));

    domgain_buffer rsl_en_n_out (.a(rsl_gate),     .y(rsl_en_n));
    domgain_buffer wwl_en_out   (.a(wwl_gate),     .y(wwl_en));
    domgain_buffer wwlr_en_out  (.a(wwlr_gate),    .y(wwlr_en));
    domgain_buffer rwl_en_out   (.a(rwl_gate),     .y(rwl_en));
    domgain_buffer sae_out      (.a(sae_gate),     .y(sae));
    domgain_buffer pch_w_out    (.a(pch_w_gate),   .y(pch_w));
    domgain_buffer share_w_out  (.a(share_w_gate), .y(share_w));
    domgain_buffer pch_r_out    (.a(pch_r_gate),   .y(pch_r));
    domgain_buffer share_r_out  (.a(share_r_gate), .y(share_r));
    domgain_buffer pch_b_out    (.a(pch_b_gate),   .y(pch_b));
    domgain_buffer force_out    (.a(margin_read),  .y(\force ));
    domgain_buffer cmp_out      (.a(bit1),         .y(CMP));

    for (genvar i = 0; i < 3; i++) begin : refsel_bit
        domgain_buffer out (.a(refsel_gate[i]), .y(refsel[i]));
    end

    for (genvar i = 1; i <= 3; i++) begin : t_bit
        domgain_buffer out (.a(t_gate[i]), .y(t[i]));
    end

endmodule
