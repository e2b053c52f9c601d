v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Noise-cancelling balun LNA} -400 -260 0 0 0.5 0.5 {}
T {Unit finger 2.5u / 0.13u for M1, M2, M3, M4 and M7 (common-centroid array)} -400 -200 0 0 0.25 0.25 {}
T {input coupling, 33 pF, so its reactance at 0.4 GHz stays small against the source (NF)} -60 60 0 0 0.2 0.2 {}
T {CG device, 40 unit fingers, 1 mA} 240 60 0 0 0.2 0.2 {}
T {CG source return, input at 0.2 V, four rppd units} 540 60 0 0 0.2 0.2 {}
T {CG load} 840 60 0 0 0.2 0.2 {}
T {CS gate coupling} 1140 60 0 0 0.2 0.2 {}
T {CS device, 100 unit fingers, 5 mA} 1440 60 0 0 0.2 0.2 {}
T {CS load} 1740 60 0 0 0.2 0.2 {}
T {CS replica, four unit fingers at 200 uA} -60 380 0 0 0.2 0.2 {}
T {CS gate bias, 2.7 kohm: its noise at 0.4 GHz against the recovery after the mute} 240 380 0 0 0.2 0.2 {}
T {mirror for the CG replica, four unit fingers} 540 380 0 0 0.2 0.2 {}
T {PMOS mirror input} 840 380 0 0 0.2 0.2 {}
T {PMOS mirror output, 200 uA} 1140 380 0 0 0.2 0.2 {}
T {CG replica, eight unit fingers} 1440 380 0 0 0.2 0.2 {}
T {CG replica source, 5 x Rb, 5 series by 4 parallel rppd units} 1740 380 0 0 0.2 0.2 {}
T {CG gate filter, 3 kohm for recovery after the mute} -60 700 0 0 0.2 0.2 {}
T {CG gate decoupling} 240 700 0 0 0.2 0.2 {}
T {mute inverter} -60 1080 0 0 0.2 0.2 {}
T {mute inverter} 240 1080 0 0 0.2 0.2 {}
T {CS gate to vss while muted} 540 1080 0 0 0.2 0.2 {}
T {CG gate to vss while muted} 840 1080 0 0 0.2 0.2 {}
T {CG output hold, 1.7 x R1} 1140 1080 0 0 0.2 0.2 {}
T {hold switch, outp, on while the CG gate is low} 1440 1080 0 0 0.2 0.2 {}
T {CS output hold, near R2} 1740 1080 0 0 0.2 0.2 {}
T {hold switch, outn, on while the CS gate is low} 2040 1080 0 0 0.2 0.2 {}
T {Mute: en low turns both devices off. The holds follow the gates, so they let go only as the devices turn on.} -400 960 0 0 0.25 0.25 {}
T {outp hold driver} -60 1400 0 0 0.2 0.2 {}
T {load at 30 uA from pbias, so the hold lets go once the CG gate passes a unit finger at 60% of its current} 240 1400 0 0 0.2 0.2 {}
T {outn hold driver} 540 1400 0 0 0.2 0.2 {}
T {load at 30 uA from pbias, so the hold lets go once the CS gate passes a unit finger at 60% of its current} 840 1400 0 0 0.2 0.2 {}
T {R4 units in parallel with R4a to R4e} 1140 1400 0 0 0.2 0.2 {}
N 0 -30 0 -50 {lab=x}
N 0 30 0 50 {lab=rfin}
N 320 -30 320 -50 {lab=outp}
N 280 0 260 0 {lab=gcg}
N 320 30 320 50 {lab=x}
N 320 0 340 0 {lab=vss}
N 600 -30 600 -50 {lab=x}
N 600 30 600 50 {lab=vss}
N 900 -30 900 -50 {lab=vdd}
N 900 30 900 50 {lab=outp}
N 1200 -30 1200 -50 {lab=gcs}
N 1200 30 1200 50 {lab=x}
N 1520 -30 1520 -50 {lab=outn}
N 1480 0 1460 0 {lab=gcs}
N 1520 30 1520 50 {lab=vss}
N 1520 0 1540 0 {lab=vss}
N 1800 -30 1800 -50 {lab=vdd}
N 1800 30 1800 50 {lab=outn}
N 20 290 20 270 {lab=ibias}
N -20 320 -40 320 {lab=ibias}
N 20 350 20 370 {lab=vss}
N 20 320 40 320 {lab=vss}
N 300 290 300 270 {lab=ibias}
N 300 350 300 370 {lab=gcs}
N 620 290 620 270 {lab=pbias}
N 580 320 560 320 {lab=ibias}
N 620 350 620 370 {lab=vss}
N 620 320 640 320 {lab=vss}
N 920 290 920 270 {lab=vdd}
N 880 320 860 320 {lab=pbias}
N 920 350 920 370 {lab=pbias}
N 920 320 940 320 {lab=vdd}
N 1220 290 1220 270 {lab=vdd}
N 1180 320 1160 320 {lab=pbias}
N 1220 350 1220 370 {lab=gr}
N 1220 320 1240 320 {lab=vdd}
N 1520 290 1520 270 {lab=gr}
N 1480 320 1460 320 {lab=gr}
N 1520 350 1520 370 {lab=sr}
N 1520 320 1540 320 {lab=vss}
N 1800 290 1800 270 {lab=sr}
N 1800 350 1800 370 {lab=r4_1}
N 0 610 0 590 {lab=gr}
N 0 670 0 690 {lab=gcg}
N 300 610 300 590 {lab=gcg}
N 300 670 300 690 {lab=vss}
N 20 990 20 970 {lab=enb}
N -20 1020 -40 1020 {lab=en}
N 20 1050 20 1070 {lab=vss}
N 20 1020 40 1020 {lab=vss}
N 320 990 320 970 {lab=vdd}
N 280 1020 260 1020 {lab=en}
N 320 1050 320 1070 {lab=enb}
N 320 1020 340 1020 {lab=vdd}
N 620 990 620 970 {lab=gcs}
N 580 1020 560 1020 {lab=enb}
N 620 1050 620 1070 {lab=vss}
N 620 1020 640 1020 {lab=vss}
N 920 990 920 970 {lab=gcg}
N 880 1020 860 1020 {lab=enb}
N 920 1050 920 1070 {lab=vss}
N 920 1020 940 1020 {lab=vss}
N 1200 990 1200 970 {lab=outp}
N 1200 1050 1200 1070 {lab=hp}
N 1520 990 1520 970 {lab=hp}
N 1480 1020 1460 1020 {lab=hpg}
N 1520 1050 1520 1070 {lab=vss}
N 1520 1020 1540 1020 {lab=vss}
N 1800 990 1800 970 {lab=outn}
N 1800 1050 1800 1070 {lab=hn}
N 2120 990 2120 970 {lab=hn}
N 2080 1020 2060 1020 {lab=hng}
N 2120 1050 2120 1070 {lab=vss}
N 2120 1020 2140 1020 {lab=vss}
N 650 -30 650 -50 {lab=x}
N 650 30 650 50 {lab=vss}
N 700 -30 700 -50 {lab=x}
N 700 30 700 50 {lab=vss}
N 750 -30 750 -50 {lab=x}
N 750 30 750 50 {lab=vss}
N 1850 290 1850 270 {lab=r4_1}
N 1850 350 1850 370 {lab=r4_2}
N 1900 290 1900 270 {lab=r4_2}
N 1900 350 1900 370 {lab=r4_3}
N 1950 290 1950 270 {lab=r4_3}
N 1950 350 1950 370 {lab=r4_4}
N 2000 290 2000 270 {lab=r4_4}
N 2000 350 2000 370 {lab=vss}
N 20 1310 20 1290 {lab=hpg}
N -20 1340 -40 1340 {lab=gcg}
N 20 1370 20 1390 {lab=vss}
N 20 1340 40 1340 {lab=vss}
N 320 1310 320 1290 {lab=vdd}
N 280 1340 260 1340 {lab=pbias}
N 320 1370 320 1390 {lab=hpg}
N 320 1340 340 1340 {lab=vdd}
N 620 1310 620 1290 {lab=hng}
N 580 1340 560 1340 {lab=gcs}
N 620 1370 620 1390 {lab=vss}
N 620 1340 640 1340 {lab=vss}
N 920 1310 920 1290 {lab=vdd}
N 880 1340 860 1340 {lab=pbias}
N 920 1370 920 1390 {lab=hng}
N 920 1340 940 1340 {lab=vdd}
N 1200 1310 1200 1290 {lab=sr}
N 1200 1370 1200 1390 {lab=r4_1}
N 1250 1310 1250 1290 {lab=sr}
N 1250 1370 1250 1390 {lab=r4_1}
N 1300 1310 1300 1290 {lab=sr}
N 1300 1370 1300 1390 {lab=r4_1}
N 1350 1310 1350 1290 {lab=r4_1}
N 1350 1370 1350 1390 {lab=r4_2}
N 1400 1310 1400 1290 {lab=r4_1}
N 1400 1370 1400 1390 {lab=r4_2}
N 1450 1310 1450 1290 {lab=r4_1}
N 1450 1370 1450 1390 {lab=r4_2}
N 1500 1310 1500 1290 {lab=r4_2}
N 1500 1370 1500 1390 {lab=r4_3}
N 1550 1310 1550 1290 {lab=r4_2}
N 1550 1370 1550 1390 {lab=r4_3}
N 1600 1310 1600 1290 {lab=r4_2}
N 1600 1370 1600 1390 {lab=r4_3}
N 1650 1310 1650 1290 {lab=r4_3}
N 1650 1370 1650 1390 {lab=r4_4}
N 1700 1310 1700 1290 {lab=r4_3}
N 1700 1370 1700 1390 {lab=r4_4}
N 1750 1310 1750 1290 {lab=r4_3}
N 1750 1370 1750 1390 {lab=r4_4}
N 1800 1310 1800 1290 {lab=r4_4}
N 1800 1370 1800 1390 {lab=vss}
N 1850 1310 1850 1290 {lab=r4_4}
N 1850 1370 1850 1390 {lab=vss}
N 1900 1310 1900 1290 {lab=r4_4}
N 1900 1370 1900 1390 {lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=rfin}
C {devices/opin.sym} -400 -80 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -400 -40 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -400 0 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -400 40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cin
model=cap_cmim
w=148u
l=148u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1
l=0.13u
w=100u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
as=19.75p
ad=19p
ps=120.8u
pd=115.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rb1
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 650 0 0 0 {name=Rb2
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 650 -50 1 0 {name=lrb2t sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 650 50 3 0 {name=lrb2b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=Rb3
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 700 -50 1 0 {name=lrb3t sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 700 50 3 0 {name=lrb3b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=Rb4
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 750 -50 1 0 {name=lrb4t sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 750 50 3 0 {name=lrb4b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1
w=4u
l=6.82u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Ccs
model=cap_cmim
w=51.59u
l=51.59u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2
l=0.13u
w=250u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X
as=48.25p
ad=47.5p
ps=293.6u
pd=288u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2
w=16u
l=6.99u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M3
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.375p
ad=1.9p
ps=12.9u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 300 320 0 0 {name=R3
w=0.5u
l=5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=M4
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.375p
ad=1.9p
ps=12.9u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=M5
l=0.5u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=15.3p
ad=13.6p
ps=100.2u
pd=82.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=M6
l=0.5u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=15.3p
ad=13.6p
ps=100.2u
pd=82.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=M7
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.75p
ad=3.8p
ps=25.8u
pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=R4a
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1850 320 0 0 {name=R4b
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1850 270 1 0 {name=lr4bt sig_type=std_logic lab=r4_1}
C {devices/lab_pin.sym} 1850 370 3 0 {name=lr4bb sig_type=std_logic lab=r4_2}
C {sg13g2_pr/rppd.sym} 1900 320 0 0 {name=R4c
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1900 270 1 0 {name=lr4ct sig_type=std_logic lab=r4_2}
C {devices/lab_pin.sym} 1900 370 3 0 {name=lr4cb sig_type=std_logic lab=r4_3}
C {sg13g2_pr/rppd.sym} 1950 320 0 0 {name=R4d
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1950 270 1 0 {name=lr4dt sig_type=std_logic lab=r4_3}
C {devices/lab_pin.sym} 1950 370 3 0 {name=lr4db sig_type=std_logic lab=r4_4}
C {sg13g2_pr/rppd.sym} 2000 320 0 0 {name=R4e
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2000 270 1 0 {name=lr4et sig_type=std_logic lab=r4_4}
C {devices/lab_pin.sym} 2000 370 3 0 {name=lr4eb sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R5
w=0.5u
l=5.68u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 300 640 0 0 {name=Cg
model=cap_cmim
w=44.67u
l=44.67u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 1 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 50 3 0 {name=l2 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 320 -50 1 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=gcg}
C {devices/lab_pin.sym} 320 50 3 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -50 1 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 600 50 3 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -50 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 50 3 0 {name=l12 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1200 -50 1 0 {name=l13 sig_type=std_logic lab=gcs}
C {devices/lab_pin.sym} 1200 50 3 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1520 -50 1 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=gcs}
C {devices/lab_pin.sym} 1520 50 3 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -50 1 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 50 3 0 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 270 1 0 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -40 320 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 370 3 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 320 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 270 1 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 370 3 0 {name=l28 sig_type=std_logic lab=gcs}
C {devices/lab_pin.sym} 620 270 1 0 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 560 320 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 370 3 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 320 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 270 1 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 320 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 370 3 0 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 940 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 270 1 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 320 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 370 3 0 {name=l39 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1240 320 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 270 1 0 {name=l41 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l42 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1520 370 3 0 {name=l43 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 270 1 0 {name=l45 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1800 370 3 0 {name=l46 sig_type=std_logic lab=r4_1}
C {devices/lab_pin.sym} 0 590 1 0 {name=l47 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 0 690 3 0 {name=l48 sig_type=std_logic lab=gcg}
C {devices/lab_pin.sym} 300 590 1 0 {name=l49 sig_type=std_logic lab=gcg}
C {devices/lab_pin.sym} 300 690 3 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MNI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 970 1 0 {name=lm1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -40 1020 0 0 {name=lm2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1070 3 0 {name=lm3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 1020 0 1 {name=lm4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1020 0 0 {name=MPI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 970 1 0 {name=lm5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1020 0 0 {name=lm6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 1070 3 0 {name=lm7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 340 1020 0 1 {name=lm8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1020 0 0 {name=M8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 970 1 0 {name=lm9 sig_type=std_logic lab=gcs}
C {devices/lab_pin.sym} 560 1020 0 0 {name=lm10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 1070 3 0 {name=lm11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1020 0 1 {name=lm12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1020 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 970 1 0 {name=lm13 sig_type=std_logic lab=gcg}
C {devices/lab_pin.sym} 860 1020 0 0 {name=lm14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 920 1070 3 0 {name=lm15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1020 0 1 {name=lm16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1020 0 0 {name=Rhp
w=4u
l=10.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1200 970 1 0 {name=lm17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1200 1070 3 0 {name=lm18 sig_type=std_logic lab=hp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1020 0 0 {name=M10
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.375p
ad=1.9p
ps=12.9u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 970 1 0 {name=lm19 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1460 1020 0 0 {name=lm20 sig_type=std_logic lab=hpg}
C {devices/lab_pin.sym} 1520 1070 3 0 {name=lm21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 1020 0 1 {name=lm22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1020 0 0 {name=Rhn
w=16u
l=6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1800 970 1 0 {name=lm23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1800 1070 3 0 {name=lm24 sig_type=std_logic lab=hn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1020 0 0 {name=M11
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.45p
ad=7.6p
ps=46.76u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 970 1 0 {name=lm25 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 2060 1020 0 0 {name=lm26 sig_type=std_logic lab=hng}
C {devices/lab_pin.sym} 2120 1070 3 0 {name=lm27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1020 0 1 {name=lm28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=MHPN
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1290 1 0 {name=lm101 sig_type=std_logic lab=hpg}
C {devices/lab_pin.sym} -40 1340 0 0 {name=lm102 sig_type=std_logic lab=gcg}
C {devices/lab_pin.sym} 20 1390 3 0 {name=lm103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 1340 0 1 {name=lm104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1340 0 0 {name=MHPP
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04p
ad=2.28p
ps=16.68u
pd=13.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 1290 1 0 {name=lm105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1340 0 0 {name=lm106 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 1390 3 0 {name=lm107 sig_type=std_logic lab=hpg}
C {devices/lab_pin.sym} 340 1340 0 1 {name=lm108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1340 0 0 {name=MHNN
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 1290 1 0 {name=lm109 sig_type=std_logic lab=hng}
C {devices/lab_pin.sym} 560 1340 0 0 {name=lm110 sig_type=std_logic lab=gcs}
C {devices/lab_pin.sym} 620 1390 3 0 {name=lm111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1340 0 1 {name=lm112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1340 0 0 {name=MHNP
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04p
ad=2.28p
ps=16.68u
pd=13.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 1290 1 0 {name=lm113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1340 0 0 {name=lm114 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 1390 3 0 {name=lm115 sig_type=std_logic lab=hng}
C {devices/lab_pin.sym} 940 1340 0 1 {name=lm116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 1340 0 0 {name=R4a2
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1200 1290 1 0 {name=lm117 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1200 1390 3 0 {name=lm118 sig_type=std_logic lab=r4_1}
C {sg13g2_pr/rppd.sym} 1250 1340 0 0 {name=R4a3
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1250 1290 1 0 {name=lm119 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1250 1390 3 0 {name=lm120 sig_type=std_logic lab=r4_1}
C {sg13g2_pr/rppd.sym} 1300 1340 0 0 {name=R4a4
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1300 1290 1 0 {name=lm121 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1300 1390 3 0 {name=lm122 sig_type=std_logic lab=r4_1}
C {sg13g2_pr/rppd.sym} 1350 1340 0 0 {name=R4b2
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1350 1290 1 0 {name=lm123 sig_type=std_logic lab=r4_1}
C {devices/lab_pin.sym} 1350 1390 3 0 {name=lm124 sig_type=std_logic lab=r4_2}
C {sg13g2_pr/rppd.sym} 1400 1340 0 0 {name=R4b3
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1400 1290 1 0 {name=lm125 sig_type=std_logic lab=r4_1}
C {devices/lab_pin.sym} 1400 1390 3 0 {name=lm126 sig_type=std_logic lab=r4_2}
C {sg13g2_pr/rppd.sym} 1450 1340 0 0 {name=R4b4
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1450 1290 1 0 {name=lm127 sig_type=std_logic lab=r4_1}
C {devices/lab_pin.sym} 1450 1390 3 0 {name=lm128 sig_type=std_logic lab=r4_2}
C {sg13g2_pr/rppd.sym} 1500 1340 0 0 {name=R4c2
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1500 1290 1 0 {name=lm129 sig_type=std_logic lab=r4_2}
C {devices/lab_pin.sym} 1500 1390 3 0 {name=lm130 sig_type=std_logic lab=r4_3}
C {sg13g2_pr/rppd.sym} 1550 1340 0 0 {name=R4c3
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1550 1290 1 0 {name=lm131 sig_type=std_logic lab=r4_2}
C {devices/lab_pin.sym} 1550 1390 3 0 {name=lm132 sig_type=std_logic lab=r4_3}
C {sg13g2_pr/rppd.sym} 1600 1340 0 0 {name=R4c4
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 1290 1 0 {name=lm133 sig_type=std_logic lab=r4_2}
C {devices/lab_pin.sym} 1600 1390 3 0 {name=lm134 sig_type=std_logic lab=r4_3}
C {sg13g2_pr/rppd.sym} 1650 1340 0 0 {name=R4d2
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1650 1290 1 0 {name=lm135 sig_type=std_logic lab=r4_3}
C {devices/lab_pin.sym} 1650 1390 3 0 {name=lm136 sig_type=std_logic lab=r4_4}
C {sg13g2_pr/rppd.sym} 1700 1340 0 0 {name=R4d3
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1700 1290 1 0 {name=lm137 sig_type=std_logic lab=r4_3}
C {devices/lab_pin.sym} 1700 1390 3 0 {name=lm138 sig_type=std_logic lab=r4_4}
C {sg13g2_pr/rppd.sym} 1750 1340 0 0 {name=R4d4
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1750 1290 1 0 {name=lm139 sig_type=std_logic lab=r4_3}
C {devices/lab_pin.sym} 1750 1390 3 0 {name=lm140 sig_type=std_logic lab=r4_4}
C {sg13g2_pr/rppd.sym} 1800 1340 0 0 {name=R4e2
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1800 1290 1 0 {name=lm141 sig_type=std_logic lab=r4_4}
C {devices/lab_pin.sym} 1800 1390 3 0 {name=lm142 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1850 1340 0 0 {name=R4e3
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1850 1290 1 0 {name=lm143 sig_type=std_logic lab=r4_4}
C {devices/lab_pin.sym} 1850 1390 3 0 {name=lm144 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1900 1340 0 0 {name=R4e4
w=1u
l=2.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1900 1290 1 0 {name=lm145 sig_type=std_logic lab=r4_4}
C {devices/lab_pin.sym} 1900 1390 3 0 {name=lm146 sig_type=std_logic lab=vss}
