.subckt tk_ctrl_bridge CLK RST_N RECAL CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 REP_Q
+ ROW_A0 ROW_A1 ROW_A2 ROW_A3 RD WR
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ CODE0 CODE1 CODE2 TRIAL0 TRIAL1 TRIAL2 READY CAL_FAIL VDD VSS

* The including deck must define the model tk_ctrl_vlog at top level, so that
* it can give the absolute path of build/rtl/tk_ctrl.vvp. The output bridges
* swing between ground and the global parameter vdd, and VDD and VSS carry no
* current.

.model tk_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p
.model tk_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=20p t_fall=20p input_load=1f

* INPUTS
a_in [CLK RST_N RECAL CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 REP_Q]
+ [clk_d rst_n_d recal_d ce_d we_d a0_d a1_d a2_d a3_d
+ d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d
+ d14_d d15_d rep_q_d] tk_ctrl_adc

* CONTROLLER
* d_cosim gives the first node of a list to the most significant bit of the
* tk_ctrl_cosim vector, so both lists run from the top bit down to bit 0.
a_ctrl [clk_d rst_n_d recal_d ce_d we_d a3_d a2_d a1_d a0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d
+ d1_d d0_d rep_q_d]
+ [row_a3_d row_a2_d row_a1_d row_a0_d rd_d wr_d
+ wd15_d wd14_d wd13_d wd12_d wd11_d wd10_d wd9_d wd8_d wd7_d wd6_d wd5_d
+ wd4_d wd3_d wd2_d wd1_d wd0_d code2_d code1_d code0_d
+ trial2_d trial1_d trial0_d ready_d cal_fail_d] tk_ctrl_vlog

* OUTPUTS
a_out [row_a0_d row_a1_d row_a2_d row_a3_d rd_d wr_d
+ wd0_d wd1_d wd2_d wd3_d wd4_d wd5_d wd6_d wd7_d wd8_d wd9_d wd10_d wd11_d
+ wd12_d wd13_d wd14_d wd15_d code0_d code1_d code2_d
+ trial0_d trial1_d trial2_d ready_d cal_fail_d]
+ [ROW_A0 ROW_A1 ROW_A2 ROW_A3 RD WR
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ CODE0 CODE1 CODE2 TRIAL0 TRIAL1 TRIAL2 READY CAL_FAIL] tk_ctrl_dac

.ends tk_ctrl_bridge
