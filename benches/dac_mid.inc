* rxfe DAC pins held at code 1000000 and done held high (LNA on), through 1 kohm
Vd6 sd6 0 {vdd}
Vd0 sd0 0 0
Rd6 sd6 d6 1k
Rd5 sd0 d5 1k
Rd4 sd0 d4 1k
Rd3 sd0 d3 1k
Rd2 sd0 d2 1k
Rd1 sd0 d1 1k
Rd0 sd0 d0 1k
Rdone sd6 done 1k
