* rxfe IIP2 trim pins held at the signed gate codes code_i and code_q (-32 to 31) and skew codes skew_i and
* skew_q (-16 to 15), through 1 kohm
.param trim_i={code_i + 32} trim_q={code_q + 32} delay_i={skew_i + 16} delay_q={skew_q + 16}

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

Vsi4 ssi4 0 {vdd*(floor(delay_i/16) - 2*floor(delay_i/32))}
Vsi3 ssi3 0 {vdd*(floor(delay_i/8) - 2*floor(delay_i/16))}
Vsi2 ssi2 0 {vdd*(floor(delay_i/4) - 2*floor(delay_i/8))}
Vsi1 ssi1 0 {vdd*(floor(delay_i/2) - 2*floor(delay_i/4))}
Vsi0 ssi0 0 {vdd*(delay_i - 2*floor(delay_i/2))}
Rsi4 ssi4 si4 1k
Rsi3 ssi3 si3 1k
Rsi2 ssi2 si2 1k
Rsi1 ssi1 si1 1k
Rsi0 ssi0 si0 1k

Vsq4 ssq4 0 {vdd*(floor(delay_q/16) - 2*floor(delay_q/32))}
Vsq3 ssq3 0 {vdd*(floor(delay_q/8) - 2*floor(delay_q/16))}
Vsq2 ssq2 0 {vdd*(floor(delay_q/4) - 2*floor(delay_q/8))}
Vsq1 ssq1 0 {vdd*(floor(delay_q/2) - 2*floor(delay_q/4))}
Vsq0 ssq0 0 {vdd*(delay_q - 2*floor(delay_q/2))}
Rsq4 ssq4 sq4 1k
Rsq3 ssq3 sq3 1k
Rsq2 ssq2 sq2 1k
Rsq1 ssq1 sq1 1k
Rsq0 ssq0 sq0 1k
