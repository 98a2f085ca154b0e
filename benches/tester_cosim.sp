* ============================================================================
* tester_cosim.sp   the tester in d_cosim, driving the logic inputs
* ============================================================================

* Included after column_cells.sp by decks that define the d_cosim model
* 'tester'.

atester [ rdata1_d rdata0_d valid_d cmp_d ] [ clk_d rst_n_d req_d we_d addr3_d
+ addr2_d addr1_d addr0_d wdata1_d wdata0_d margin_d ] tester

adrive [ clk_d rst_n_d req_d we_d addr3_d addr2_d addr1_d addr0_d wdata1_d
+ wdata0_d margin_d ]
+ [ clk_a rst_n_a req_a we_a addr3_a addr2_a addr1_a addr0_a wdata1_a wdata0_a
+ margin_a ] tester_out
.model tester_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

aread [ rdata1 rdata0 valid cmp ] [ rdata1_d rdata0_d valid_d cmp_d ] tester_in
.model tester_in adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=10p fall_delay=10p

