* RC-feedback TIA on the two-stage OTA

* outp and outn are the nodes that the OTA drives, so a testbench can open the
* differential loop between the OTA and this network
.subckt tia_fb outp outn inp inn ibias vdd vss

* feedback
* Half of Rf is rsil (+3100 ppm/K), so Rf falls 11% at -40 C and rises 13% at 105 C. That takes 0.7 dB of
* gain off the cold corners, where the output swing sets the 1 dB point, and adds 0.8 dB at slow_hot.
XRFP outp rfp_mid vss rppd w=2u l=11.72u ; Rf, rppd half, 1.55 kohm
XRSP rfp_mid inn vss rsil w=1u l=224.5u ; Rf, rsil half, 1.55 kohm at 27 C
XRFN outn rfn_mid vss rppd w=2u l=11.72u ; Rf, rppd half, 1.55 kohm
XRSN rfn_mid inp vss rsil w=1u l=224.5u ; Rf, rsil half, 1.55 kohm at 27 C
XCFP inn outp cap_cmim w=16.01u l=16.01u ; Cf, Rf Cf 1.2 ns
XCFN inp outn cap_cmim w=16.01u l=16.01u ; Cf, Rf Cf 1.2 ns
XCBFP outp vss cparasitic c=8f ; bottom plate
XCBFN outn vss cparasitic c=8f ; bottom plate

* input shunt
XCDA inp inn cap_cmim w=20u l=20u ; differential, half
XCDB inn inp cap_cmim w=20u l=20u ; differential, half
XCBDA inn vss cparasitic c=8f ; bottom plate
XCBDB inp vss cparasitic c=8f ; bottom plate
XCGP inp vss cap_cmim w=11.55u l=11.55u ; common mode
XCGN inn vss cap_cmim w=11.55u l=11.55u ; common mode

* level-shift sinks
* Each sink takes (vdd/2 - 0.30 V)/Rf at 1.08 V plus the 21.3 uA that the offset DAC
* feeds each input at mid code. Without the DAC the inputs sit about 67 mV lower.
XMPR nref ibias vdd vdd sg13_lv_pmos w=24.8u l=0.3u ng=4 as=6.572p ad=4.712p ps=39.32u pd=26.32u ; copy of the bias current
XMNR nref nref vss vss sg13_lv_nmos w=27.8u l=1u ng=4 as=7.367p ad=5.282p ps=43.82u pd=29.32u ; sink reference
XMSP inp nref vss vss sg13_lv_nmos w=70.2u l=1u ng=12 as=15.09p ad=13.34p ps=89.6u pd=75.4u ; sink
XMSN inn nref vss vss sg13_lv_nmos w=70.2u l=1u ng=12 as=15.09p ad=13.34p ps=89.6u pd=75.4u ; sink

* wiring, kept here so that a loop bench built from ota and tia_fb has all of it
XCWIP inp vss cparasitic c=10f ; wiring
XCWIN inn vss cparasitic c=10f ; wiring
XCWOP outp vss cparasitic c=15f ; wiring
XCWON outn vss cparasitic c=15f ; wiring

.ends tia_fb

.subckt tia inp inn outp outn ibias vdd vss
XAMP inp inn outp outn ibias vdd vss ota
XFB outp outn inp inn ibias vdd vss tia_fb
.ends tia
