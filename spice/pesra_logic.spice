* Pesra conversion control, pesra_ctrl run by Verilator through d_cosim

.subckt pesra_logic clk rst_n start range trim0 trim1 trim2 trim3 comp
+ code0 code1 code2 code3 code4 code5 code6 code7 valid error busy
+ sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b sh_ramp sh_ramp_b int_rst int_rst_b ramp_en comp_en
+ range_q range_qb trim_q0 trim_q1 trim_q2 trim_q3 trim_qb0 trim_qb1 trim_qb2 trim_qb3

* inputs
ainputs [clk rst_n start range trim0 trim1 trim2 trim3 comp]
+ [d_clk d_rst_n d_start d_range d_trim0 d_trim1 d_trim2 d_trim3 d_comp] logic_in

* The path stays in double quotes, where ngspice keeps its case.
* Unquoted, ngspice lowers it and cannot read it.
acontrol [d_clk d_rst_n d_start d_range d_trim0 d_trim1 d_trim2 d_trim3 d_comp]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_error d_busy
+ d_sh_top_b d_sel_vin d_sel_vin_b_n d_sel_vrefs_n d_sel_vrefs_b d_sh_ramp d_sh_ramp_b_n
+ d_int_rst_n d_int_rst_b d_ramp_en d_comp_en d_range_q d_range_qb_n
+ d_trim_q0 d_trim_q1 d_trim_q2 d_trim_q3 d_trim_qb0_n d_trim_qb1_n d_trim_qb2_n d_trim_qb3_n]
+ pesra_ctrl_cosim
.model pesra_ctrl_cosim d_cosim simulation="$ROOT/build/verilator/pesra_ctrl.so"

* outputs that idle high
* They arrive inverted, so that they sit at their idle level from time zero, before the model
* first runs, and in the operating point.
asel_vin_b d_sel_vin_b_n d_sel_vin_b idle_high
asel_vrefs d_sel_vrefs_n d_sel_vrefs idle_high
ash_ramp_b d_sh_ramp_b_n d_sh_ramp_b idle_high
aint_rst d_int_rst_n d_int_rst idle_high
arange_qb d_range_qb_n d_range_qb idle_high
atrim_qb0 d_trim_qb0_n d_trim_qb0 idle_high
atrim_qb1 d_trim_qb1_n d_trim_qb1 idle_high
atrim_qb2 d_trim_qb2_n d_trim_qb2 idle_high
atrim_qb3 d_trim_qb3_n d_trim_qb3 idle_high
.model idle_high d_inverter rise_delay=1e-12 fall_delay=1e-12

* outputs
aoutputs [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_error d_busy
+ d_sh_top_b d_sel_vin d_sel_vin_b d_sel_vrefs d_sel_vrefs_b d_sh_ramp d_sh_ramp_b
+ d_int_rst d_int_rst_b d_ramp_en d_comp_en d_range_q d_range_qb
+ d_trim_q0 d_trim_q1 d_trim_q2 d_trim_q3 d_trim_qb0 d_trim_qb1 d_trim_qb2 d_trim_qb3]
+ [code0 code1 code2 code3 code4 code5 code6 code7 valid error busy
+ sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b sh_ramp sh_ramp_b
+ int_rst int_rst_b ramp_en comp_en range_q range_qb
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_qb0 trim_qb1 trim_qb2 trim_qb3] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends pesra_logic
