* rxfe IIP2 trim pins at 100000 (no trim), through 1 kohm
.param code_i=0 code_q=0
.include benches/trim.inc
