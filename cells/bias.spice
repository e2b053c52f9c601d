* rxfe bias distribution

.subckt bias ibias lna gmi gmq tiai tiaq daci dacq trimi trimq vdd vss

* reference diode, 100 uA from the bench
XMREF ibias ibias vss vss sg13_lv_nmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 10 uA a finger, near 0.2 V overdrive
XCREF ibias vss cparasitic c=30f $ pad route

* NMOS sinks, long for output resistance
XMTIAI tiai ibias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 50 uA
XMTIAQ tiaq ibias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 50 uA
XMDACI daci ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
XMDACQ dacq ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
XMTRIMI trimi ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
XMTRIMQ trimq ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
XMPREF pref ibias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 50 uA into the PMOS diode

* PMOS sources for the NMOS replicas
XMPD pref pref vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 50 uA
XMLNA lna pref vdd vdd sg13_lv_pmos w=80u l=2u ng=16 as=21.2p ad=15.2p ps=128.5u pd=86.1u $ 200 uA, so the LNA bias recovers fast after the mute
XMGMI gmi pref vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 50 uA
XMGMQ gmq pref vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 50 uA

* bias routes across the die
XCLNA lna vss cparasitic c=20f
XCGMI gmi vss cparasitic c=20f
XCGMQ gmq vss cparasitic c=20f
XCTIAI tiai vss cparasitic c=20f
XCTIAQ tiaq vss cparasitic c=20f
XCDACI daci vss cparasitic c=20f
XCDACQ dacq vss cparasitic c=20f
XCTRIMI trimi vss cparasitic c=20f
XCTRIMQ trimq vss cparasitic c=20f
XCPREF pref vss cparasitic c=10f

.ends bias
