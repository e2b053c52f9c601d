.subckt pair in out vss
X1 out in vss vss sg13_lv_nmos w=2.5u l=0.13u
