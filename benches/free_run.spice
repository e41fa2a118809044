* Pesra whole-converter fixture with start held high, so that each conversion begins on the
* first clock after the previous one ends
*
* The deck that includes it sets fullscale, vrefs1, vin1, vrefs2 and vin2 (volts), change (when
* both inputs step to their second levels), start_off (when start falls) and stop.

.include $ROOT/spice/pesra.spice
.include $ROOT/spice/pesra_logic.spice
.include $ROOT/spice/trim.spice

.param range_bit={fullscale > 0.3 ? 1 : 0}
.tran 20n {stop}

* supplies and references
vavdd avdd 0 {vdd}
vvref vref_source 0 0.5
rvref vref_source vref 1k
cvref vref 0 10p
vvbase vbase_source 0 0.2
rvbase vbase_source vbase 1k
cvbase vbase 0 10p
ibias ibias 0 0.5u
rbias ibias 0 100meg

* inputs through 10 kOhm
vvin vin 0 pwl(0 {vin1} {change} {vin1} {change + 2n} {vin2})
rvin vin vin_pin 10k
vvrefs vrefs 0 pwl(0 {vrefs1} {change} {vrefs1} {change + 2n} {vrefs2})
rvrefs vrefs vrefs_pin 10k

* clock, reset, and start held from the clock edge at 3 us until start_off
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 1.5u 0 {1.5u + 2n} {vdd})
vstart start 0 pwl(0 0 2.6u 0 {2.6u + 2n} {vdd} {start_off} {vdd} {start_off + 2n} 0)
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

.options vntol=1e-6 method=gear

.save v(clk) v(comp_en) v(comp) v(busy) v(valid) v(error) v(range_q) v(int_rst) v(ramp_en) v(vin) v(vrefs)
+ v(sh_top_b) v(avdd) v(xdut.clkc) v(xdut.inp) v(xdut.inn) v(xdut.ramp) v(xdut.sum) v(xdut.vcm)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
