rxfe start-up of the TIA and the transconductor drain loops, from a supply ramp and from outputs at vdd

* one copy per start; each is bias, one transconductor pair, its mixer in one conducting phase, the I TIA,
* the DAC at 1000000 and the comparator as load
.subckt slice vdd ibias outp outn
xbias ibias ib_lna ib_gmi ib_gmq ib_tia ib_tiaq ib_dac ib_dacq ib_trimi ib_trimq vdd 0 bias
Rdacq ib_dacq vdd 10k
Rlna ib_lna 0 10k
Rgmq ib_gmq 0 10k
Rtiaq vdd ib_tiaq 10k
Rtrimi vdd ib_trimi 10k
Rtrimq vdd ib_trimq 10k
Vlna slna 0 0.65
Rlnap slna lnap 200
Rlnan slna lnan 200
xgm lnap lnan gp gn ib_gmi vdd 0 gm
xmix gp gn ifp ifn vdd 0 bp bn 0 mixer
Rbp vdd bp 1k
Rbn bn 0 1k
xtia ifp ifn outp outn ib_tia vdd 0 tia
xdac ifp ifn vdd 0 0 0 0 0 0 ib_dac vdd 0 idac
xcmp outp outn vdd 0 cmp vdd 0 cmp
.ends

* start A: supply ramp from zero in 1 us
Vdda vdda 0 pwl(0 0 1u {vdd})
Ibiasa 0 ibiasa 100u
Rbiasa 0 ibiasa 1meg
xa vdda ibiasa outpa outna slice

* start B: supply up, TIA outputs and transconductor drains started at vdd
Vddb vddb 0 {vdd}
Ibiasb 0 ibiasb 100u
Rbiasb 0 ibiasb 1meg
xb vddb ibiasb outpb outnb slice
.ic v(outpb)={vdd} v(outnb)={vdd} v(xb.xgm.drain_p)={vdd} v(xb.xgm.drain_n)={vdd}

.control
save v(vdda) v(vddb) v(outpa) v(outna) v(outpb) v(outnb) v(xa.xgm.drain_p) v(xa.xgm.drain_n) v(xb.xgm.drain_p) v(xb.xgm.drain_n)
tran 2n 3u
let last = length(time) - 1
let cm_a = (v(outpa)[last] + v(outna)[last])/2/v(vdda)[last]
let cm_b = (v(outpb)[last] + v(outnb)[last])/2/v(vddb)[last]
let gm_a = (v(xa.xgm.drain_p)[last] + v(xa.xgm.drain_n)[last])/2/v(vdda)[last]
let gm_b = (v(xb.xgm.drain_p)[last] + v(xb.xgm.drain_n)[last])/2/v(vddb)[last]
echo "cm_ratio = $&cm_a"
echo "cm_ratio = $&cm_b"
echo "gm_cm_ratio = $&gm_a"
echo "gm_cm_ratio = $&gm_b"
.endc

.end
