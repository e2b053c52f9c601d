* rxfe DAC pins held at code 1000000 and done held high (LNA on, comparator clocks stopped), through 1 kohm
Vd6 sd6 0 {vdd}
Vd0 sd0 0 0
Rdi6 sd6 di6 1k
Rdi5 sd0 di5 1k
Rdi4 sd0 di4 1k
Rdi3 sd0 di3 1k
Rdi2 sd0 di2 1k
Rdi1 sd0 di1 1k
Rdi0 sd0 di0 1k
Rdq6 sd6 dq6 1k
Rdq5 sd0 dq5 1k
Rdq4 sd0 dq4 1k
Rdq3 sd0 dq3 1k
Rdq2 sd0 dq2 1k
Rdq1 sd0 dq1 1k
Rdq0 sd0 dq0 1k
Rdone sd6 done 1k
