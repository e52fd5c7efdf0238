.subckt tk_ctrl_bridge CLK RST_N RECAL CE WE REP_Q
+ RD WR CAL CODE0 CODE1 CODE2 TRIAL0 TRIAL1 TRIAL2 READY CAL_FAIL VDD VSS

* The including deck must define the model tk_ctrl_vlog at top level, so that
* it can give the absolute path of build/rtl/tk_ctrl.vvp. The output bridges
* swing between ground and the global parameter vdd, and VDD and VSS carry no
* current.

.model tk_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p
.model tk_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=20p t_fall=20p input_load=1f

* INPUTS
a_in [CLK RST_N RECAL CE WE REP_Q] [clk_d rst_n_d recal_d ce_d we_d rep_q_d] tk_ctrl_adc

* CONTROLLER
* d_cosim gives the first node of a list to the most significant bit of the
* tk_ctrl_cosim vector, so both lists run from the top bit down to bit 0.
a_ctrl [clk_d rst_n_d recal_d ce_d we_d rep_q_d]
+ [rd_d wr_d cal_d code2_d code1_d code0_d trial2_d trial1_d trial0_d ready_d cal_fail_d] tk_ctrl_vlog

* OUTPUTS
a_out [rd_d wr_d cal_d code0_d code1_d code2_d trial0_d trial1_d trial2_d ready_d cal_fail_d]
+ [RD WR CAL CODE0 CODE1 CODE2 TRIAL0 TRIAL1 TRIAL2 READY CAL_FAIL] tk_ctrl_dac

.ends tk_ctrl_bridge
