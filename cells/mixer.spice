* rxfe four-switch passive mixer, switch gates AC-coupled from the LO buffers and biased by the IIP2 trim

.subckt mixer rfp rfn ifp ifn lop lon bp bn vss

* gate coupling and bias
* Each pair's gates rest at the level of its bias line, so the trim moves the lop pair against the lon pair.
XCGP gp lop cap_cmim w=36.5u l=36.5u $ 2 pF against about 0.25 pF of gates, 0.9 of the LO step reaches them
XCPGP lop vss cparasitic c=21f $ MIM bottom plate on the buffer side
XCGN gn lon cap_cmim w=36.5u l=36.5u $ matched to XCGP
XCPGN lon vss cparasitic c=21f $ MIM bottom plate on the buffer side
XRBP bp gp vss rppd w=1u l=3.6u $ 1 kohm, with the trim's 1 kohm and 4 pF the bias settles in about 7 ns
XRBN bn gn vss rppd w=1u l=3.6u $ matched to XRBP

* straight pair, on in the lop quarter
XMSP ifp gp rfp vss sg13_lv_nmos w=100u l=0.13u ng=28 as=20.07p ad=19p ps=118.4u pd=110.6u $ 27 ohm at slow_cold with 0.78 V of drive, for charge transfer at 2 GHz
XMSN ifn gp rfn vss sg13_lv_nmos w=100u l=0.13u ng=28 as=20.07p ad=19p ps=118.4u pd=110.6u $ matched to XMSP

* crossed pair, on in the lon quarter
XMXP ifn gn rfp vss sg13_lv_nmos w=100u l=0.13u ng=28 as=20.07p ad=19p ps=118.4u pd=110.6u $ matched to XMSP
XMXN ifp gn rfn vss sg13_lv_nmos w=100u l=0.13u ng=28 as=20.07p ad=19p ps=118.4u pd=110.6u $ matched to XMSP

* routing
XCRFP rfp vss cparasitic c=8f
XCRFN rfn vss cparasitic c=8f
XCIFP ifp vss cparasitic c=8f
XCIFN ifn vss cparasitic c=8f
XCGWP gp vss cparasitic c=5f
XCGWN gn vss cparasitic c=5f

.ends mixer
