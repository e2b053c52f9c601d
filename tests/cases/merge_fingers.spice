* merge test: three fingers of one device (one with drain and source swapped), a shorted dummy,
* a finger on another gate, a PMOS and a wiring capacitor
.subckt cell a b c vdd vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=6u w=2.5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.9p pd=6u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=100p ps=1m w=2.5u l=0.13u pre_layout=0
X4 a h b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X5 c g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u
+ pre_layout=0
X6 a vss rppd l=2.73u w=1u
Cw0 a b 1.5e-15
.ends cell
