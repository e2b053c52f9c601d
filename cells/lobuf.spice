* rxfe LO phase buffer, two inverters

.subckt lobuf in out vdd vss

XMN1 n1 in vss vss sg13_lv_nmos w=13.5u l=0.13u ng=3 as=3.24p ad=3.24p ps=20.16u pd=20.16u $ about 50 fF on the 50 ohm LO line
XMP1 n1 in vdd vdd sg13_lv_pmos w=27u l=0.13u ng=6 as=6.48p ad=5.13p ps=40.32u pd=30.42u $ PMOS twice NMOS, equal edges
XMN2 out n1 vss vss sg13_lv_nmos w=42u l=0.13u ng=15 as=9.24p ad=7.98p ps=57u pd=47.7u $ two 100 um switch gates and the route, about 190 fF, with sharp 2 GHz edges
XMP2 out n1 vdd vdd sg13_lv_pmos w=84u l=0.13u ng=30 as=17.22p ad=15.96p ps=104.7u pd=95.4u

XCW out vss cparasitic c=15f $ route to the mixer

.ends lobuf
