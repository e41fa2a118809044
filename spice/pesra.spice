* Pesra analog top

.subckt pesra vin vrefs vref vbase ibias clk sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b
+ sh_ramp sh_ramp_b int_rst int_rst_b ramp_en comp_en range range_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b comp avdd avss
xbias ibias pb_tail pb_out vcm avdd avss bias
xclockgen clk ramp_en comp_en ibias phi1 phi1_b phi1e phi2 phi2e clkc avdd avss clockgen
xintegrator vref vbase ramp sum phi1 phi1_b phi1e phi2 phi2e int_rst int_rst_b range range_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b pb_tail pb_out avdd avss integrator
xsample_hold vin vrefs ramp vbase vcm sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b
+ sh_ramp sh_ramp_b inp inn avdd avss sample_hold
xcomparator inp inn clkc comp avdd avss comparator

* wires between blocks, 0.1 fF/um over the planned routes
cwire_ramp ramp avss 15f
cwire_vcm vcm avss 10f
cwire_clkc clkc avss 5f
cwire_comp comp avss 5f
.ends pesra
