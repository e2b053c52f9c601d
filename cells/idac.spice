* 7-bit offset current DAC, binary-weighted PMOS sources steered to outp or outn

* Code c sends c units to outp and the other 128 - c to outn, counting one spare unit
* that always feeds outn. outp gets more current as the code rises, and 1000000 puts
* 64 units on each side.
.subckt idac outp outn d6 d5 d4 d3 d2 d1 d0 ibias vdd vss

* reference
XMREF ibias ibias vdd vdd sg13_lv_pmos w=60u l=4u ng=60 as=11.74p ad=11.44p ps=85.32u pd=82.72u $ diode, 60 units of 1/4 um, 1/3 uA a unit (LSB near 2 mV with Rf 3.1 kohm)
XCWB ibias vss cparasitic c=20f $ gate line across the array

* Each bit's source is one device of 2^k unit fingers. The kit draws mismatch from the total gate area of an
* instance, so it spreads like 2^k separate units and the channel carries far fewer devices.

* bit 6
XMU6 s6 ibias vdd vdd sg13_lv_pmos w=64u l=4u ng=64 as=12.46p ad=12.16p ps=90.92u pd=88.32u $ 64 units, 1/3 uA each
XMSP6 outp db6 s6 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ switch to outp
XMSN6 outn dd6 s6 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ switch to outn
XMIN6A db6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP6A db6 d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN6B dd6 db6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP6B dd6 db6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 5
XMU5 s5 ibias vdd vdd sg13_lv_pmos w=32u l=4u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u $ 32 units, 1/3 uA each
XMSP5 outp db5 s5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch to outp
XMSN5 outn dd5 s5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch to outn
XMIN5A db5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP5A db5 d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN5B dd5 db5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP5B dd5 db5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 4
XMU4 s4 ibias vdd vdd sg13_lv_pmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u $ 16 units, 1/3 uA each
XMSP4 outp db4 s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch to outp
XMSN4 outn dd4 s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch to outn
XMIN4A db4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP4A db4 d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN4B dd4 db4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP4B dd4 db4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 3
XMU3 s3 ibias vdd vdd sg13_lv_pmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ 8 units, 1/3 uA each
XMSP3 outp db3 s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to outp
XMSN3 outn dd3 s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch to outn
XMIN3A db3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP3A db3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN3B dd3 db3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP3B dd3 db3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 2
XMU2 s2 ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 units, 1/3 uA each
XMSP2 outp db2 s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outp
XMSN2 outn dd2 s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outn
XMIN2A db2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP2A db2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN2B dd2 db2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP2B dd2 db2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 1
XMU1 s1 ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2 units, 1/3 uA each
XMSP1 outp db1 s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outp
XMSN1 outn dd1 s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outn
XMIN1A db1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP1A db1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN1B dd1 db1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP1B dd1 db1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* bit 0
XMU0 s0 ibias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit, 1/3 uA
XMSP0 outp db0 s0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outp
XMSN0 outn dd0 s0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch to outn
XMIN0A db0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP0A db0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver
XMIN0B dd0 db0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XMIP0B dd0 db0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driver

* spare unit
XMUX sx ibias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source
XMSX outn vss sx vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch held on

XCWP outp vss cparasitic c=10f $ wiring
XCWN outn vss cparasitic c=10f $ wiring
.ends idac
