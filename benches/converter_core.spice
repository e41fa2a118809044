* Pesra whole-converter core: the analog top and the control logic wired together, with the
* range and trim pins from the deck's fullscale and committed trim code, and the logic's load on
* comp. The fixture that includes it has included pesra.spice, pesra_logic.spice and trim.spice,
* set range_bit, and drives avdd, vref, vbase, ibias, vin_pin, vrefs_pin, clk, rst_n and start.

vrange range 0 {range_bit * vdd}
vtrim0 trim0 0 {trim_b0 * vdd}
vtrim1 trim1 0 {trim_b1 * vdd}
vtrim2 trim2 0 {trim_b2 * vdd}
vtrim3 trim3 0 {trim_b3 * vdd}

xlogic clk rst_n start range trim0 trim1 trim2 trim3 comp code0 code1 code2 code3 code4 code5 code6 code7
+ valid error busy sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b sh_ramp sh_ramp_b int_rst int_rst_b
+ ramp_en comp_en range_q range_qb trim_q0 trim_q1 trim_q2 trim_q3 trim_qb0 trim_qb1 trim_qb2 trim_qb3
+ pesra_logic

xdut vin_pin vrefs_pin vref vbase ibias clk sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b
+ sh_ramp sh_ramp_b int_rst int_rst_b ramp_en comp_en range_q range_qb
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_qb0 trim_qb1 trim_qb2 trim_qb3 comp avdd 0 pesra

* the logic's input pin on comp
ccomp_load comp 0 2f

* Each deck sets its own reltol. trap took a fifth off the time points, but stopped with
* "timestep too small" in five of 37 runs of the sign-off, so the converter stays on gear.
.options vntol=1e-6 method=gear
