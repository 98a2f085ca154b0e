// ============================================================================
// sequencer.sv   request capture and result registers of the column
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
    input  logic        rest,
    input  logic        bit1,
    input  logic        bit0,
    output logic [1:0]  RDATA,
    output logic        VALID,
    output logic        CMP,
    output logic [15:0] sel,
    output logic        go,
    output logic        write_en,
    output logic        margin_en,
    output logic [3:1]  t
);

    // ------------------------------------------------------------------------
    // Request and go
    // ------------------------------------------------------------------------
    //
    // The request latch and the AND make the clock gate of go out of two
    // cells rather than sg13g2_lgcp_1, because the captured request is also
    // needed to clear the read flags after an idle edge.

    logic requested, idle_pending, reset;

    domgain_latch_low_dual request_store (.d(REQ), .gate_n(CLK), .reset_n(RST_N), .q(requested), .q_n(idle_pending));
    domgain_and2           go_gate       (.a(CLK), .b(requested), .y(go));
    domgain_inv            reset_inv     (.a(RST_N), .y(reset));

    // ------------------------------------------------------------------------
    // Input latches
    // ------------------------------------------------------------------------
    //
    // Transparent while the column rests and go is low, so the decode and the
    // mode settle before go rises. They close on go and open again once rest
    // has risen and go has fallen. The data latches open for writes only and
    // the margin latch for reads only, so neither moves in the other access.

    logic       open, write_open, read_open;
    logic [3:0] address;
    logic [1:0] data;
    logic       margin;

    domgain_nor2b open_gate       (.a(go), .b_n(rest), .y(open));
    domgain_and2  write_open_gate (.a(open), .b(WE), .y(write_open));
    domgain_nor2b read_open_gate  (.a(WE), .b_n(open), .y(read_open));

    for (genvar i = 0; i < 4; i++) begin : address_bit
        domgain_latch store (.d(ADDR[i]), .gate(open), .reset_n(RST_N), .q(address[i]));
    end

    for (genvar i = 0; i < 2; i++) begin : data_bit
        domgain_latch store (.d(WDATA[i]), .gate(write_open), .reset_n(RST_N), .q(data[i]));
    end

    domgain_latch write_store  (.d(WE),     .gate(open),      .reset_n(RST_N), .q(write_en));
    domgain_latch margin_store (.d(MARGIN), .gate(read_open), .reset_n(RST_N), .q(margin));

    // ------------------------------------------------------------------------
    // Column controls
    // ------------------------------------------------------------------------
    //
    // These change only while the input latches are open, when the column
    // rests, so synthesis may shape them freely.

    always_comb begin
        sel = '0;
        if (RST_N) sel[address] = 1'b1;
    end

    assign margin_en = margin & ~write_en;
    assign t         = {&data, data[1], |data};

    // ------------------------------------------------------------------------
    // Read flags
    // ------------------------------------------------------------------------
    //
    // The flags take the mode of the running access while rest is low and
    // keep it across the next rising edge, where the input latches already
    // hold the next request. An edge without a request clears them while
    // CLK is high, after the result clock gates and VALID have sampled them.
    // Rest rising closes the flags and opens the input latches; the flags'
    // data path is the longer by a gate and a latch, which is their hold.

    logic normal_read, margin_read, clear_n;

    domgain_and_nor clear_gate (.a1(CLK), .a2(idle_pending), .b(reset), .y(clear_n));

    domgain_latch_low normal_flag (.d(~write_en & ~margin), .gate_n(rest), .reset_n(clear_n), .q(normal_read));
    domgain_latch_low margin_flag (.d(margin_en),           .gate_n(rest), .reset_n(clear_n), .q(margin_read));

    // ------------------------------------------------------------------------
    // Result registers
    // ------------------------------------------------------------------------

    logic normal_clock, margin_clock;

    domgain_clock_gate normal_gate (.clk(CLK), .enable(normal_read), .gclk(normal_clock));
    domgain_clock_gate margin_gate (.clk(CLK), .enable(margin_read), .gclk(margin_clock));

    always_ff @(posedge normal_clock or negedge RST_N)
        if (!RST_N) RDATA <= 2'b00;
        else        RDATA <= {bit1, bit0};

    always_ff @(posedge margin_clock or negedge RST_N)
        if (!RST_N) CMP <= 1'b0;
        else        CMP <= bit1;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) VALID <= 1'b0;
        else        VALID <= normal_read | margin_read;

endmodule
