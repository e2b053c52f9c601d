* 6-bit IIP2 trim, binary-weighted PMOS sources steered between the two gate bias lines of one mixer

* Code c sends c units to outp and the other 64 - c to outn, counting one spare unit that always feeds
* outn, so 100000 leaves the lines equal and each step moves outp - outn by 2 mV.
.subckt gtrim outp outn t5 t4 t3 t2 t1 t0 ibias vdd vss

* bias lines
* Each line sits at 0.29 vdd plus its share of the units across 1 kohm, which puts the top of the gate swing
* at vdd at every supply.
XRTP vdd outp vss rppd w=1u l=13u $ 3.4 kohm, with XRBP 1 kohm and 0.29 vdd
XRBP outp vss vss rppd w=1u l=5.23u $ 1.4 kohm
XRTN vdd outn vss rppd w=1u l=13u $ 3.4 kohm, with XRBN 1 kohm and 0.29 vdd
XRBN outn vss vss rppd w=1u l=5.23u $ 1.4 kohm

* reference
XMREF ibias ibias vdd vdd sg13_lv_pmos w=40u l=4u ng=20 as=7.9p ad=7.6p ps=56u pd=53u $ diode, 20 units of 2/4 um, 1 uA a unit
XCWB ibias vss cparasitic c=15f $ gate line across the array

* bit 5
XMU5 s5 ibias vdd vdd sg13_lv_pmos w=64u l=4u ng=32 as=12.16p ad=12.16p ps=89.6u pd=89.6u $ 32 units, 1 uA each
XMSP5 outp db5 s5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch to outp
XMSN5 outn dd5 s5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch to outn
XMIN5A db5 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP5A db5 t5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN5B dd5 db5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP5B dd5 db5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 4
XMU4 s4 ibias vdd vdd sg13_lv_pmos w=32u l=4u ng=16 as=6.08p ad=6.08p ps=44.8u pd=44.8u $ 16 units, 1 uA each
XMSP4 outp db4 s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch to outp
XMSN4 outn dd4 s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch to outn
XMIN4A db4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP4A db4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN4B dd4 db4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP4B dd4 db4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 3
XMU3 s3 ibias vdd vdd sg13_lv_pmos w=16u l=4u ng=8 as=3.04p ad=3.04p ps=22.4u pd=22.4u $ 8 units, 1 uA each
XMSP3 outp db3 s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to outp
XMSN3 outn dd3 s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to outn
XMIN3A db3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP3A db3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN3B dd3 db3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP3B dd3 db3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 2
XMU2 s2 ibias vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=1.52p ad=1.52p ps=11.2u pd=11.2u $ 4 units, 1 uA each
XMSP2 outp db2 s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outp
XMSN2 outn dd2 s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outn
XMIN2A db2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP2A db2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN2B dd2 db2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP2B dd2 db2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 1
XMU1 s1 ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=0.76p ad=0.76p ps=5.6u pd=5.6u $ 2 units, 1 uA each
XMSP1 outp db1 s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outp
XMSN1 outn dd1 s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outn
XMIN1A db1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP1A db1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN1B dd1 db1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP1B dd1 db1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 0
XMU0 s0 ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.8u pd=2.8u $ 1 unit, 1 uA each
XMSP0 outp db0 s0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outp
XMSN0 outn dd0 s0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outn
XMIN0A db0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP0A db0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN0B dd0 db0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP0B dd0 db0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* spare unit
XMUX sx ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.8u pd=2.8u $ unit source
XMSX outn vss sx vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch held on

* Each gate's LO current through the mixer's 1 kohm put 0.55 V of ripple on a bare line, and the two lines'
* unlike sources turned it into a gate bias difference that read as an IIP2 product of 9 to 14 uV at no trim.
XCFP outp vss cap_cmim w=51.6u l=51.6u $ 4 pF, 50 mV of ripple left, and the bias settles in about 7 ns
XCFN outn vss cap_cmim w=51.6u l=51.6u $ matched to XCFP
XCWP outp vss cparasitic c=10f $ wiring
XCWN outn vss cparasitic c=10f $ wiring
.ends gtrim
