* rxfe IIP2 trim pins held at the signed codes code_i and code_q (-32 to 31), through 1 kohm
.param trim_i={code_i + 32} trim_q={code_q + 32}

Vti5 sti5 0 {vdd*(floor(trim_i/32) - 2*floor(trim_i/64))}
Vti4 sti4 0 {vdd*(floor(trim_i/16) - 2*floor(trim_i/32))}
Vti3 sti3 0 {vdd*(floor(trim_i/8) - 2*floor(trim_i/16))}
Vti2 sti2 0 {vdd*(floor(trim_i/4) - 2*floor(trim_i/8))}
Vti1 sti1 0 {vdd*(floor(trim_i/2) - 2*floor(trim_i/4))}
Vti0 sti0 0 {vdd*(trim_i - 2*floor(trim_i/2))}
Rti5 sti5 ti5 1k
Rti4 sti4 ti4 1k
Rti3 sti3 ti3 1k
Rti2 sti2 ti2 1k
Rti1 sti1 ti1 1k
Rti0 sti0 ti0 1k

Vtq5 stq5 0 {vdd*(floor(trim_q/32) - 2*floor(trim_q/64))}
Vtq4 stq4 0 {vdd*(floor(trim_q/16) - 2*floor(trim_q/32))}
Vtq3 stq3 0 {vdd*(floor(trim_q/8) - 2*floor(trim_q/16))}
Vtq2 stq2 0 {vdd*(floor(trim_q/4) - 2*floor(trim_q/8))}
Vtq1 stq1 0 {vdd*(floor(trim_q/2) - 2*floor(trim_q/4))}
Vtq0 stq0 0 {vdd*(trim_q - 2*floor(trim_q/2))}
Rtq5 stq5 tq5 1k
Rtq4 stq4 tq4 1k
Rtq3 stq3 tq3 1k
Rtq2 stq2 tq2 1k
Rtq1 stq1 tq1 1k
Rtq0 stq0 tq0 1k
