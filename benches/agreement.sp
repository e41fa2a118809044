* Pesra agreement: one conversion of a mid-scale input, whole converter on transistors

.param fullscale=0.25
.param vrefs1=0.25 vrefs2=0.25
.param vin1={0.25 + 128.5 * fullscale / 256}
.param vin2={vin1}

.include converter.spice
.options reltol=1e-5

* one conversion: the run ends before the fixture's second start
.param stop={second - 2u}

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
