* Pesra whole-converter fixture: the analog top, the control logic and the bench's sources
*
* The deck that includes it sets fullscale, vrefs1, vin1, vrefs2 and vin2 (volts). The first start
* is sampled at the clock edge at 3 us, and the second one once the first conversion is done.

.include $ROOT/spice/pesra.spice
.include $ROOT/spice/pesra_logic.spice
.include $ROOT/spice/trim.spice

.param range_bit={fullscale > 0.3 ? 1 : 0}
.param lsb={fullscale / 256}

* A conversion takes 14 clocks, two reference ramps and its code. Each ramp gets 8 more steps
* for offsets and pedestals, and the conversion 4 more clocks.
.param code1={min(max(floor((vin1 - vrefs1) / lsb), 0), 255)}
.param code2={min(max(floor((vin2 - vrefs2) / lsb), 0), 255)}
.param second={3u + 1u * floor(18 + 2 * ((vrefs1 - 0.2) / lsb + 8) + code1)}
.param stop={second + 1u * floor(18 + 2 * ((vrefs2 - 0.2) / lsb + 8) + code2)}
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

* inputs through 10 kOhm; each level changes 3 us before its conversion's start
vvin vin 0 pwl(0 {vin1} {second - 3u} {vin1} {second - 3u + 2n} {vin2})
rvin vin vin_pin 10k
vvrefs vrefs 0 pwl(0 {vrefs1} {second - 3u} {vrefs1} {second - 3u + 2n} {vrefs2})
rvrefs vrefs vrefs_pin 10k

* clock, reset and starts
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 1.5u 0 {1.5u + 2n} {vdd})
vstart start 0 pwl(0 0 2.6u 0 {2.6u + 2n} {vdd} 3.6u {vdd} {3.6u + 2n} 0
+ {second - 0.4u} 0 {second - 0.4u + 2n} {vdd} {second + 0.6u} {vdd} {second + 0.6u + 2n} 0)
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

* saved vectors: what the figures are read from
.save v(clk) v(comp_en) v(comp) v(busy) v(valid) v(error) v(range_q) v(int_rst) v(ramp_en) v(vin) v(vrefs) v(avdd)
+ v(xdut.clkc) v(xdut.inp) v(xdut.inn) v(xdut.ramp) i(vavdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
