.subckt pair in out vss
X8 in out vss rppd l=6.82u w=4u
.ends pair
