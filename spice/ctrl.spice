* Arbrix control logic
.subckt ctrl EN TEST SEL CLK RST_N CARRIER EN_BIAS EN_MOD_L EN_CTRL_L EN_DRV DRIVE DUMMY_L
+ ATB_VDDE_L ATB_VG_L READY VLOG VSS

* Buffer the received pins
xin_en EN VSS VSS VLOG VLOG en_pin sky130_fd_sc_hd__buf_1
xin_test TEST VSS VSS VLOG VLOG test_pin sky130_fd_sc_hd__buf_1
xin_sel SEL VSS VSS VLOG VLOG sel_pin sky130_fd_sc_hd__buf_1
xin_clk CLK VSS VSS VLOG VLOG clk_pin sky130_fd_sc_hd__buf_1
xin_rst RST_N VSS VSS VLOG VLOG rst_pin sky130_fd_sc_hd__buf_1
xin_carrier CARRIER VSS VSS VLOG VLOG carrier_pin sky130_fd_sc_hd__buf_1

* estimated wire and logic input loads on the buffered pins
cw_en en_pin VSS 10f
cw_test test_pin VSS 10f
cw_sel sel_pin VSS 10f
cw_clk clk_pin VSS 20f
cw_rst rst_pin VSS 10f
cw_carrier carrier_pin VSS 10f

* estimated wire load on READY
cw_ready READY VSS 10f

* Sample the buffered pins at mid-rail
* The threshold is a fixed 0.9 V, which lies inside the buffer swing at every VLOG corner.
ain [en_pin test_pin sel_pin clk_pin rst_pin carrier_pin] [en_d test_d sel_d clk_d rst_d carrier_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* Run the sequencer in Icarus
* Port order follows the module declaration, inputs then outputs.
alogic [en_d test_d sel_d clk_d rst_d carrier_d]
+ [en_bias_d en_mod_d en_ctrl_d en_drv_d drive_d dummy_d atb_vdde_d atb_vg_d ready_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"] delay=200p

* Convert the outputs
* The high level sits inside the VLOG range, so no kit input is driven far above its own rail.
aout [en_bias_d en_mod_d en_ctrl_d en_drv_d drive_d dummy_d atb_vdde_d atb_vg_d ready_d]
+ [en_bias_a en_mod_a en_ctrl_a en_drv_a drive_a dummy_a atb_vdde_a atb_vg_a ready_a] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1.6 out_undef=0.8 input_load=1f t_rise=100p t_fall=100p

* Drive the analog side from kit buffers
xout_bias en_bias_a VSS VSS VLOG VLOG EN_BIAS sky130_fd_sc_hd__buf_2
xout_mod en_mod_a VSS VSS VLOG VLOG EN_MOD_L sky130_fd_sc_hd__buf_2
xout_ctrl en_ctrl_a VSS VSS VLOG VLOG EN_CTRL_L sky130_fd_sc_hd__buf_2
xout_drv en_drv_a VSS VSS VLOG VLOG EN_DRV sky130_fd_sc_hd__buf_2
xout_drive drive_a VSS VSS VLOG VLOG DRIVE sky130_fd_sc_hd__buf_4
xout_dummy dummy_a VSS VSS VLOG VLOG DUMMY_L sky130_fd_sc_hd__buf_2
xout_vdde atb_vdde_a VSS VSS VLOG VLOG ATB_VDDE_L sky130_fd_sc_hd__buf_2
xout_vg atb_vg_a VSS VSS VLOG VLOG ATB_VG_L sky130_fd_sc_hd__buf_2
xout_ready ready_a VSS VSS VLOG VLOG READY sky130_fd_sc_hd__buf_2
.ends ctrl
