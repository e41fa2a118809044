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

* the analog top and the control logic, with the range and trim pins and the load on comp
.include converter_core.spice

* saved vectors: what the figures are read from
.save v(clk) v(comp_en) v(comp) v(busy) v(valid) v(error) v(range_q) v(int_rst) v(ramp_en) v(vin) v(vrefs) v(avdd)
+ v(xdut.clkc) v(xdut.inp) v(xdut.inn) v(xdut.ramp) i(vavdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
