* rxfe IIP2 trim pins at mid code (no trim), through 1 kohm
.param code_i=0 code_q=0 skew_i=0 skew_q=0
.include benches/trim.inc
