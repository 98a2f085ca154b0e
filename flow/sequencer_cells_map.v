// ============================================================================
// sequencer_cells_map.v   sequencer's fixed cells onto sg13g2_stdcell
// ============================================================================

module domgain_flop (input clk, input d, input reset_n, output q, output q_n);
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.Q(q), .Q_N(q_n), .CLK(clk), .D(d), .RESET_B(reset_n));
endmodule

module domgain_latch (input d, input gate, input reset_n, output q);
    sg13g2_dlhrq_1 _TECHMAP_REPLACE_ (.Q(q), .D(d), .GATE(gate), .RESET_B(reset_n));
endmodule

module domgain_latch_dual (input d, input gate, input reset_n, output q, output q_n);
    sg13g2_dlhr_1 _TECHMAP_REPLACE_ (.Q(q), .Q_N(q_n), .D(d), .GATE(gate), .RESET_B(reset_n));
endmodule

module domgain_clock_gate (input clk, input enable, output gclk);
    sg13g2_lgcp_1 _TECHMAP_REPLACE_ (.GCLK(gclk), .CLK(clk), .GATE(enable));
endmodule

module domgain_buffer (input a, output y);
    sg13g2_buf_1 _TECHMAP_REPLACE_ (.X(y), .A(a));
endmodule

module domgain_inv (input a, output y);
    sg13g2_inv_1 _TECHMAP_REPLACE_ (.Y(y), .A(a));
endmodule

module domgain_nor2 (input a, input b, output y);
    sg13g2_nor2_1 _TECHMAP_REPLACE_ (.Y(y), .A(a), .B(b));
endmodule

module domgain_nor2b (input a, input b_n, output y);
    sg13g2_nor2b_1 _TECHMAP_REPLACE_ (.Y(y), .A(a), .B_N(b_n));
endmodule

module domgain_nand2 (input a, input b, output y);
    sg13g2_nand2_1 _TECHMAP_REPLACE_ (.Y(y), .A(a), .B(b));
endmodule

module domgain_nand3 (input a, input b, input c, output y);
    sg13g2_nand3_1 _TECHMAP_REPLACE_ (.Y(y), .A(a), .B(b), .C(c));
endmodule

module domgain_and2 (input a, input b, output y);
    sg13g2_and2_1 _TECHMAP_REPLACE_ (.X(y), .A(a), .B(b));
endmodule

module domgain_and3 (input a, input b, input c, output y);
    sg13g2_and3_1 _TECHMAP_REPLACE_ (.X(y), .A(a), .B(b), .C(c));
endmodule

module domgain_or2 (input a, input b, output y);
    sg13g2_or2_1 _TECHMAP_REPLACE_ (.X(y), .A(a), .B(b));
endmodule

module domgain_or3 (input a, input b, input c, output y);
    sg13g2_or3_1 _TECHMAP_REPLACE_ (.X(y), .A(a), .B(b), .C(c));
endmodule

module domgain_and_or (input a1, input a2, input b, output y);
    sg13g2_a21o_1 _TECHMAP_REPLACE_ (.X(y), .A1(a1), .A2(a2), .B1(b));
endmodule

module domgain_and_nor (input a1, input a2, input b, output y);
    sg13g2_a21oi_1 _TECHMAP_REPLACE_ (.Y(y), .A1(a1), .A2(a2), .B1(b));
endmodule

module domgain_mux2 (input a0, input a1, input s, output y);
    sg13g2_mux2_1 _TECHMAP_REPLACE_ (.X(y), .A0(a0), .A1(a1), .S(s));
endmodule
