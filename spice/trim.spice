* committed trim code: 4, chosen by the trim bench (scripts/trim.tcl) at tt with the extracted
* integrator core, from untrimmed gain errors of +1.456 % (0.25 V range) and +1.487 % (0.5 V range) at code 8
.param trim_b0=0 trim_b1=0 trim_b2=1 trim_b3=0
