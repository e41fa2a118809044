* Pesra settling after a full-scale conversion: 0.5 V range, vrefs 0.30 V and vin 0.80 V twice, back to back, whole converter on transistors

* The first conversion starts from the operating point, so its sample and release show the
* idle levels. The second starts on the first clock after the full-scale one ends, and the run
* stops a few clocks after its release.
.param fullscale=0.5
.param vrefs1=0.30 vrefs2=0.30
.param vin1=0.80 vin2=0.80
.param change=1m start_off=1m
.param stop=400u

.include free_run.spice
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
run
let ramp = xdut.ramp
let sum = xdut.sum
let vcm = xdut.vcm
let inp = xdut.inp
let inn = xdut.inn
let clkc = xdut.clkc
wrdata waves.txt clk clkc comp_en comp inp inn busy valid error range_q int_rst ramp_en sh_top_b ramp sum vcm vin vrefs code0 code1 code2 code3 code4 code5 code6 code7
.endc
