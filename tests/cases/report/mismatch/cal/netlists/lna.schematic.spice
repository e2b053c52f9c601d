.subckt lna
.ends
