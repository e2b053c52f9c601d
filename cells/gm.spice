* Degenerated NMOS transconductor pair with its drain common-mode loop

* Signal path and PMOS sources. The PMOS gate control (pgate) is a port so that
* a testbench can break the common-mode loop between gm_cmfb and this core.
.subckt gm_core inp inn outp outn vbn pgate drain_p drain_n vdd vss

* input coupling and gate bias
XCip gate_p inp cap_cmim w=15.78u l=15.78u ; blocks the LNA output level; with Rg, about 8 ns to recover after the mute
XCPip inp vss cparasitic c=4.3f ; MIM bottom plate
XCin gate_n inn cap_cmim w=15.78u l=15.78u ; blocks the LNA output level; with Rg, about 8 ns to recover after the mute
XCPin inn vss cparasitic c=4.3f ; MIM bottom plate
XRgp vbn gate_p vss rppd w=0.5u l=38.65u ; replica bias to the gate
XRgn vbn gate_n vss rppd w=0.5u l=38.65u ; replica bias to the gate

* replica of one input finger, 50 uA from vbn
XMr vbn vbn replica_s vss sg13_lv_nmos w=2.2u l=0.2u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; sets the pair current at 15 x vbn
XRr replica_s vss vss rppd w=1u l=13.66u ; 15 x the pair degeneration

* degenerated pair, 0.75 mA a side
XMp drain_p gate_p source_p vss sg13_lv_nmos w=33u l=0.2u ng=15 as=6.6p ad=6.6p ps=42.3u pd=42.3u ; 0.2 um halves the gate load on the LNA outputs
XMn drain_n gate_n source_n vss sg13_lv_nmos w=33u l=0.2u ng=15 as=6.6p ad=6.6p ps=42.3u pd=42.3u ; matched to XMp
XRsp source_p vss vss rppd w=2u l=1.58u ; degeneration, gm Rs near 1.8
XRsn source_n vss vss rppd w=2u l=1.58u ; degeneration, gm Rs near 1.8

* PMOS sources: a fixed part mirrored from a second replica, and a trim part on pgate.
* The loop only has to trim the mismatch between the two halves, which keeps its gain
* and its bandwidth low enough for the capacitive load of the mixer side.
XMb pbias vbn bias_s vss sg13_lv_nmos w=2.2u l=0.2u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; copy of the replica, 50 uA
XRb bias_s vss vss rppd w=1u l=13.66u ; copy of the replica resistor
XPb pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; unit PMOS diode
XCpb pbias vdd cap_cmim w=25.77u l=25.77u ; holds the fixed-part gate
XCPpb vdd vss cparasitic c=12f ; MIM bottom plate
XPfp drain_p pbias vdd vdd sg13_lv_pmos w=96u l=0.4u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u ; fixed source, 12 units
XPfn drain_n pbias vdd vdd sg13_lv_pmos w=96u l=0.4u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u ; fixed source, 12 units
XPcp drain_p pgate vdd vdd sg13_lv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; trim source, 4 units
XPcn drain_n pgate vdd vdd sg13_lv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; trim source, 4 units

* hold capacitor, two halves turned opposite ways so each drain gets half the bottom plate
XCh1 drain_p drain_n cap_cmim w=9.08u l=9.08u ; differential hold
XCPh1 drain_n vss cparasitic c=3.3f ; MIM bottom plate
XCh2 drain_n drain_p cap_cmim w=9.08u l=9.08u ; differential hold
XCPh2 drain_p vss cparasitic c=3.3f ; MIM bottom plate

* output coupling to the mixer, which sits at 0.30 V
XCop drain_p outp cap_cmim w=63.19u l=63.19u ; blocks the drain level
XCPop outp vss cparasitic c=62f ; MIM bottom plate on the mixer side
XCon drain_n outn cap_cmim w=63.19u l=63.19u ; blocks the drain level
XCPon outn vss cparasitic c=62f ; MIM bottom plate on the mixer side

* wiring
XCW1 drain_p vss cparasitic c=5f
XCW2 drain_n vss cparasitic c=5f
XCW3 pgate vss cparasitic c=5f
XCW4 inp vss cparasitic c=5f
XCW5 inn vss cparasitic c=5f
XCW6 outp vss cparasitic c=5f
XCW7 outn vss cparasitic c=5f
.ends gm_core

* Drain common-mode error amplifier: holds the drain average at 0.6 vdd through pgate.
.subckt gm_cmfb drain_p drain_n pgate vdd vss

* drain average and reference
XRs1 drain_p sense vss rppd w=0.5u l=97.04u ; common-mode sense
XRs2 drain_n sense vss rppd w=0.5u l=97.04u ; common-mode sense
XRr1 vdd ref vss rppd w=0.5u l=77.57u ; reference divider, 0.4 vdd
XRr2 ref vss vss rppd w=0.5u l=116.5u ; reference divider, 0.6 vdd
XCr ref vss cap_cmim w=18.2u l=18.2u ; reference filter

* long-channel pair with resistor tails. The resistor between the tails degenerates the
* pair to about 10 uS, so the dominant pole on pgate needs only a few pF.
XMe1 mirror sense tail_1 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sense input
XMe2 pgate ref tail_2 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; reference input
XRt1 tail_1 vss vss rppd w=0.5u l=233.27u ; tail
XRt2 tail_2 vss vss rppd w=0.5u l=233.27u ; tail
XRd tail_1 tail_2 vss rppd w=0.5u l=194.34u ; pair degeneration
XPe1 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load
XPe2 pgate mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load, output

* dominant pole of the loop
XC1 pgate vdd cap_cmim w=51.59u l=51.59u ; loop compensation
XCP1 vdd vss cparasitic c=42f ; MIM bottom plate
.ends gm_cmfb

.subckt gm inp inn outp outn vbn vdd vss
Xcore inp inn outp outn vbn pgate drain_p drain_n vdd vss gm_core
Xcmfb drain_p drain_n pgate vdd vss gm_cmfb
.ends gm
