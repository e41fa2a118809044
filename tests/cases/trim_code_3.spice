* Hand-written test case: trim code 3
.param trim_b0=1 trim_b1=1 trim_b2=0 trim_b3=0
