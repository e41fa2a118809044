* Pesra offset: 0.5 V range, vin 8 LSB above vrefs at 0.25 V and then 0.30 V, whole converter on transistors

.param fullscale=0.5
.param vrefs1=0.25 vrefs2=0.30
.param vin1={0.25 + 8 * fullscale / 256}
.param vin2={0.30 + 8 * fullscale / 256}

.include converter.spice
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
run
let ramp = xdut.ramp
let inp = xdut.inp
let inn = xdut.inn
let clkc = xdut.clkc
wrdata waves.txt clk clkc comp_en comp inp inn busy valid error range_q int_rst ramp_en ramp vin vrefs code0 code1 code2 code3 code4 code5 code6 code7
.endc
