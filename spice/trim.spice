* committed trim code: 5, chosen by the trim bench (scripts/trim.tcl) at tt with the extracted
* integrator core and the earlier comparator and clock generator, from untrimmed gain errors of
* +1.360 % (0.25 V range) and +1.314 % (0.5 V range) at code 8. On the present design the bench
* chooses 4, which stopped two converter runs at tt (doc/failures.rst), so 5 stays.
.param trim_b0=1 trim_b1=0 trim_b2=1 trim_b3=0
