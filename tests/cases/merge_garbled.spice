* merge test: a parameter with no value must stop the merge
.subckt cell a b vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as w=2.5u l=0.13u
.ends cell
