.subckt gm
.ends
