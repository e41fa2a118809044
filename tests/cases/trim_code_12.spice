* Hand-written test case: trim code 12, its bits written from the highest
.param trim_b3=1 trim_b2=1 trim_b1=0 trim_b0=0
