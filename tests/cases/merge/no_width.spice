.subckt pair in out vss
X1 out in vss vss sg13_lv_nmos l=0.13u
.ends pair
