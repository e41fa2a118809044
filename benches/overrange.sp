* Pesra reference above the window: vrefs 0.40 V and then 0.25 V in the 0.25 V range, back to back, whole converter on transistors

* The first reference ramp passes the window's 144 counts, so that conversion must end with
* error. Both inputs step while it ramps, and the next conversion converts 128.5 LSB. start falls
* during that conversion, so no third one begins.
.param fullscale=0.25
.param vrefs1=0.40 vin1=0.45
.param vrefs2=0.25 vin2={0.25 + 128.5 * 0.25 / 256}
.param change=60u start_off=200.6u
.param stop=430u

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
