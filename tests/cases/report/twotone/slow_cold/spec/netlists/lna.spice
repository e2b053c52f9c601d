* lna, extracted by the project
.subckt lna rfin outp outn ibias en vdd vss
.ends
