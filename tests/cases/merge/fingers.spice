* three fingers of a, two of a turned the other way, two more of a in one line, one of b, a shorted dummy, and passives
.subckt pair in out bias vdd vss
X1 out in vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X2 vss in out vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X4 bias bias vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=0.475p pd=2.88u
+ as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X6 vss in out vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X7 out in vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0 m=2
X10 vss vss vss vss sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=0.13u pre_layout=0
X8 vdd out vss rppd l=6.82u w=4u
X9 in bias cap_cmim l=57.71u w=57.71u
C0 out vss 1.5e-15
.ends pair
