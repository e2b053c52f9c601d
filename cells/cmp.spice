* rxfe StrongARM comparator with clock buffer and SR latch

.subckt cmp inp inn clk stop out vdd vss

* clock buffer, held high while stop is high
* The first stage is a NOR of clk and stop, so clkbuf is clk OR stop. Done rises just after a rising edge,
* while clk is high, so the stop starts in the high phase and leaves no runt; the comparator then rests in
* precharge and draws nothing. When stop falls in the low phase, clkbuf falls, which no latch or flop takes.
XMC1N clk_inv clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the 50 ohm clock line
XMC1S clk_inv stop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-down of the NOR
XMC1P clk_stack clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series, twice the inverter's 2u
XMC1Q clk_inv stop clk_stack vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series, twice the inverter's 2u
XMC2N clkbuf clk_inv vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clkbuf also clocks the logic
XMC2P clkbuf clk_inv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice NMOS
XMC3N evaluate clkbuf vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail and four precharge gates
XMC3P evaluate clkbuf vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail and four precharge gates
XCW1 clkbuf vss cparasitic c=10f $ route to the logic bridge
XCW2 evaluate vss cparasitic c=3f

* input pair
XM0 tail evaluate vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets 0.12 V pair overdrive at slow_cold
XM1 dp inp tail vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ L=1u for Vth near 0.33 V at slow_cold, 20 um2 for 1.2 mV pair sigma
XM2 dn inn tail vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matched to XM1
XCW3 inp vss cparasitic c=3f
XCW4 inn vss cparasitic c=3f

* regenerative latch
XM3 op on dp vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 8 um2, its offset reaches the input at 0.3
XM4 on op dn vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matched to XM3
XM5 op on vdd vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lifts the metastable level, offset at 0.13
XM6 on op vdd vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XM5

* precharge
XM7 op evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full reset in 12 ns, no memory
XM8 on evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full reset in 12 ns, no memory
XM9 dp evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full reset in 12 ns, no memory
XM10 dn evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full reset in 12 ns, no memory

* decision gating
* op falls first when inp > inn, which sets out high. Set and reset each need one side low
* and the other still high, so they are never high together while op and on dip near
* the metastable level.
XMG1N op_inv op vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ trips above the NOR input threshold
XMG1P op_inv op vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trips above the NOR input threshold
XMG2N on_inv on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ trips above the NOR input threshold
XMG2P on_inv on vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trips above the NOR input threshold
XMGSN1 set op vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS, low threshold
XMGSN2 set on_inv vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS, low threshold
XMGSP1 set_stack op vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS, low threshold
XMGSP2 set on_inv set_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS, low threshold
XMGRN1 reset on vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS, low threshold
XMGRN2 reset op_inv vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS, low threshold
XMGRP1 reset_stack on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS, low threshold
XMGRP2 reset op_inv reset_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS, low threshold

* SR latch
XMQN1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, holds through precharge
XMQN2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, holds through precharge
XMQP1 q_stack reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, holds through precharge
XMQP2 q qb q_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, holds through precharge
XMQBN1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, holds through precharge
XMQBN2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, holds through precharge
XMQBP1 qb_stack set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, holds through precharge
XMQBP2 qb q qb_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, holds through precharge

* output driver
XMON out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic bridge and route
XMOP out qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic bridge and route
XCW5 out vss cparasitic c=5f

.ends cmp
