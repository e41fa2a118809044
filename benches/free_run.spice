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

* the analog top and the control logic, with the range and trim pins and the load on comp
.include converter_core.spice

.save v(clk) v(comp_en) v(comp) v(busy) v(valid) v(error) v(range_q) v(int_rst) v(ramp_en) v(vin) v(vrefs)
+ v(sh_top_b) v(avdd) v(xdut.clkc) v(xdut.inp) v(xdut.inn) v(xdut.ramp) v(xdut.sum) v(xdut.vcm)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
