.subckt gm inp inn outp outn vbn vdd vss
.ends
