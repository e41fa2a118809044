* Pesra convert: two conversions back to back, 255 - code and then code, whole converter on transistors

* braces without spaces, so that signoff sees that the deck uses code
.param fullscale=0.25 code=128
.param vrefs1=0.25 vrefs2=0.25
.param vin1={0.25+(255-code)*fullscale/256}
.param vin2={0.25+code*fullscale/256}

.include converter.spice
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
run

* accepted time points and CPU seconds a simulated clock of 1 us. ngspice keeps its CPU time to
* itself, so tclsh reads it from /proc. ngspice's shell command strips quotes and braces and
* expands dollar signs itself, so the Tcl line has none of its own: $$ is ngspice's process.
let clocks = time[length(time) - 1] / 1u
let points_per_clock = length(time) / clocks
print points_per_clock
shell echo puts [list cpu_per_clock [format %c 61] [expr [lindex [split [read [open /proc/$$/stat]]] 13] / 100.0 / $&clocks + [lindex [split [read [open /proc/$$/stat]]] 14] / 100.0 / $&clocks]] | tclsh

let ramp = xdut.ramp
let inp = xdut.inp
let inn = xdut.inn
let clkc = xdut.clkc
wrdata waves.txt clk clkc comp_en comp inp inn busy valid error range_q int_rst ramp_en ramp vin vrefs code0 code1 code2 code3 code4 code5 code6 code7
.endc
