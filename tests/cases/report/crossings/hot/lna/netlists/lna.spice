* lna, extracted by Magic
.subckt lna rfin outp outn ibias en vdd vss
.ends
