* 5-bit LO skew trim, binary-weighted switched capacitors on the lop and lon lines of one mixer

* Code c loads lop with c units and lon with the other 32 - c, counting one spare unit that always loads
* lon, so 10000 leaves the lines equal and each step delays the lop pair's window against the lon pair's.
.subckt ltrim lop lon s4 s3 s2 s1 s0 vdd vss

* bit 4
XCP4 lop xp4 cap_cmim w=1.63u l=26.08u $ 16 units of 4 fF
XMP4 xp4 sd4 vss vss sg13_lv_nmos w=8.0u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ switch, RC well under the LO edge
XCN4 lon xn4 cap_cmim w=1.63u l=26.08u $ matched to XCP4
XMN4 xn4 sb4 vss vss sg13_lv_nmos w=8.0u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matched to XMP4
XMIN4A sb4 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP4A sb4 s4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN4B sd4 sb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP4B sd4 sb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 3
XCP3 lop xp3 cap_cmim w=1.63u l=13.04u $ 8 units of 4 fF
XMP3 xp3 sd3 vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch, RC well under the LO edge
XCN3 lon xn3 cap_cmim w=1.63u l=13.04u $ matched to XCP3
XMN3 xn3 sb3 vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XMP3
XMIN3A sb3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP3A sb3 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN3B sd3 sb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP3B sd3 sb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 2
XCP2 lop xp2 cap_cmim w=1.63u l=6.52u $ 4 units of 4 fF
XMP2 xp2 sd2 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, RC well under the LO edge
XCN2 lon xn2 cap_cmim w=1.63u l=6.52u $ matched to XCP2
XMN2 xn2 sb2 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XMP2
XMIN2A sb2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP2A sb2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN2B sd2 sb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP2B sd2 sb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 1
XCP1 lop xp1 cap_cmim w=1.63u l=3.26u $ 2 units of 4 fF
XMP1 xp1 sd1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, RC well under the LO edge
XCN1 lon xn1 cap_cmim w=1.63u l=3.26u $ matched to XCP1
XMN1 xn1 sb1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XMP1
XMIN1A sb1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP1A sb1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN1B sd1 sb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP1B sd1 sb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 0
XCP0 lop xp0 cap_cmim w=1.63u l=1.63u $ 1 unit of 4 fF
XMP0 xp0 sd0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit switch, RC well under the LO edge
XCN0 lon xn0 cap_cmim w=1.63u l=1.63u $ matched to XCP0
XMN0 xn0 sb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XMP0
XMIN0A sb0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP0A sb0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN0B sd0 sb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP0B sd0 sb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* spare unit
XCNX lon xnx cap_cmim w=1.63u l=1.63u $ one unit
XMNX xnx vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch held on
XCPX lop xpx cap_cmim w=1.63u l=1.63u $ its twin, held off, so both lines carry the same plates
XMPX xpx vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch held off
.ends ltrim
