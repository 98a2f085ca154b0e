// ============================================================================
// sequencer_cells_map.v   sequencer's fixed cells onto sg13g2_stdcell
// ============================================================================

module domgain_latch (input d, input gate, input reset_n, output q);
    sg13g2_dlhrq_1 _TECHMAP_REPLACE_ (.Q(q), .D(d), .GATE(gate), .RESET_B(reset_n));
endmodule

module domgain_latch_low (input d, input gate_n, input reset_n, output q);
    sg13g2_dllrq_1 _TECHMAP_REPLACE_ (.Q(q), .D(d), .GATE_N(gate_n), .RESET_B(reset_n));
endmodule

module domgain_latch_low_dual (input d, input gate_n, input reset_n, output q, output q_n);
    sg13g2_dllr_1 _TECHMAP_REPLACE_ (.Q(q), .Q_N(q_n), .D(d), .GATE_N(gate_n), .RESET_B(reset_n));
endmodule

module domgain_clock_gate (input clk, input enable, output gclk);
    sg13g2_lgcp_1 _TECHMAP_REPLACE_ (.GCLK(gclk), .CLK(clk), .GATE(enable));
endmodule

module domgain_inv (input a, output y);
    sg13g2_inv_1 _TECHMAP_REPLACE_ (.Y(y), .A(a));
endmodule

module domgain_and2 (input a, input b, output y);
    sg13g2_and2_1 _TECHMAP_REPLACE_ (.X(y), .A(a), .B(b));
endmodule

module domgain_nor2b (input a, input b_n, output y);
    sg13g2_nor2b_1 _TECHMAP_REPLACE_ (.Y(y), .A(a), .B_N(b_n));
endmodule

module domgain_and_nor (input a1, input a2, input b, output y);
    sg13g2_a21oi_1 _TECHMAP_REPLACE_ (.Y(y), .A1(a1), .A2(a2), .B1(b));
endmodule
