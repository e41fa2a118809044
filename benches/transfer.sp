* Pesra transfer: conversions at 1/8 and 7/8 of scale from vrefs 0.25 V, committed trim code, whole converter on transistors

.param fullscale=0.25
.param vrefs1=0.25 vrefs2=0.25
.param vin1={0.25 + 32 * fullscale / 256}
.param vin2={0.25 + 224 * fullscale / 256}

.include converter.spice
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
run
meas tran supply_current avg i(vavdd) from=2u
let power_uw = -supply_current * v(avdd)[0] * 1e6
print power_uw
let ramp = xdut.ramp
let inp = xdut.inp
let inn = xdut.inn
let clkc = xdut.clkc
wrdata waves.txt clk clkc comp_en comp inp inn busy valid error range_q int_rst ramp_en ramp vin vrefs code0 code1 code2 code3 code4 code5 code6 code7
.endc
