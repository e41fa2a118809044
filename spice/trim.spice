* committed trim code: 7, chosen by the trim bench (scripts/trim.tcl) at tt on the schematic,
* from untrimmed gain errors of +0.375 % (0.25 V range) and +0.381 % (0.5 V range) at code 8
.param trim_b0=1 trim_b1=1 trim_b2=1 trim_b3=0
