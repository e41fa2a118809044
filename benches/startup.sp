* Pesra start-up: supplies, references and bias ramped from zero, then two conversions, the first
* started start_us microseconds after the supplies begin to rise; whole converter on transistors
*
* No initial condition: the operating point is taken with every source at zero, and avdd, vref,
* vbase, the bias, vin and vrefs rise together over the first microsecond. rst_n is released at
* 4 us, 3 us after the supplies are up. The clock edge at start_us samples the first start, and
* the second start follows once the first conversion would be done, so the post script's count
* of failed conversions covers both. The logic's outputs sit at their levels from time zero: the
* d_cosim model has no supply of its own, so the bench does not ramp the logic's supply.

* 0.5 V range, vrefs 0.25 V, inputs 64 LSB above it; braces without spaces so that signoff sees the parameters
.param fullscale=0.5 start_us=6 code=64
.param vrefs1=0.25 vrefs2=0.25
.param vin1={0.25+code*fullscale/256}
.param vin2={0.25+code*fullscale/256}

.include $ROOT/spice/pesra.spice
.include $ROOT/spice/pesra_logic.spice
.include $ROOT/spice/trim.spice

.param range_bit={fullscale > 0.3 ? 1 : 0}
.param lsb={fullscale / 256}
.param first={start_us * 1u}
.csparam first={first}

* as in the convert bench: 14 clocks, two reference ramps with 8 steps of margin, the code, 4 more
.param second={first + 1u * floor(18 + 2 * ((vrefs1 - 0.2) / lsb + 8) + code)}
.param stop={second + 1u * floor(18 + 2 * ((vrefs2 - 0.2) / lsb + 8) + code)}
.tran 20n {stop}

* supplies, references and bias, from zero to their levels over 1 us
vavdd avdd 0 pwl(0 0 1u {vdd})
vvref vref_source 0 pwl(0 0 1u 0.5)
rvref vref_source vref 1k
cvref vref 0 10p
vvbase vbase_source 0 pwl(0 0 1u 0.2)
rvbase vbase_source vbase 1k
cvbase vbase 0 10p
ibias ibias 0 pwl(0 0 1u 0.5u)
rbias ibias 0 100meg

* inputs through 10 kOhm, rising with the supplies
vvin vin 0 pwl(0 0 1u {vin1})
rvin vin vin_pin 10k
vvrefs vrefs 0 pwl(0 0 1u {vrefs1})
rvrefs vrefs vrefs_pin 10k

* clock, reset released at 4 us, and the two starts
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 4u 0 {4u + 2n} {vdd})
vstart start 0 pwl(0 0 {first - 0.4u} 0 {first - 0.4u + 2n} {vdd} {first + 0.6u} {vdd} {first + 0.6u + 2n} 0
+ {second - 0.4u} 0 {second - 0.4u + 2n} {vdd} {second + 0.6u} {vdd} {second + 0.6u + 2n} 0)

* the analog top and the control logic, with the range and trim pins and the load on comp
.include converter_core.spice
.options reltol=1e-5

.save v(clk) v(comp_en) v(comp) v(busy) v(valid) v(error) v(range_q) v(vin) v(vrefs) v(avdd)
+ v(xdut.clkc) v(xdut.inp) v(xdut.inn) v(xdut.vcm)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
set wr_singlescale
set wr_vecnames
run

* vcm at the first start's clock edge and at the end, and when it first came within 10 mV of its
* level at the end, which the second conversion's start already sees
let vcm = xdut.vcm
meas tran vcm_at_first find v(xdut.vcm) at=$&first
let last = length(time) - 1
let vcm_at_end = vcm[last]
print vcm_at_end
let near = vcm_at_end - 0.01
meas tran vcm_within_10mv when v(xdut.vcm)=$&near cross=1

let inp = xdut.inp
let inn = xdut.inn
let clkc = xdut.clkc
wrdata waves.txt clk clkc comp_en comp inp inn busy valid error range_q vin vrefs vcm code0 code1 code2 code3 code4 code5 code6 code7
.endc
