rxfe LNA noise figure and input match, both transconductor pairs as load

.include benches/held.inc

* RF port. The source resistor is held at 290 K for the noise figure. ngspice
* takes a resistor's temp relative to tnom (27 C), so -10.15 means 16.85 C.
Vrf srf 0 dc 0 ac 1
Rrf srf rfin 50 temp=-10.15

xdut rfin lo0 lo90 lo180 lo270 clk ibias di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 done
+ cmpi cmpq ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 outip outin outqp outqn vdd 0 rxfe
Ccmpi cmpi 0 5f
Ccmpq cmpq 0 5f

.include cells/rxfe.spice
.include benches/trim_mid.inc

* At ss with bcs passives and -40 C the operating point failed to converge. A 1 Gohm shunt on every node
* (1 nA a volt) lets it converge, and its noise is far below that of the 50 ohm source.
.option rshunt=1e9
.nodeset v(xdut.ifip)=0.3 v(xdut.ifin)=0.3 v(xdut.ifqp)=0.3 v(xdut.ifqn)=0.3
.nodeset v(outip)={vdd/2} v(outin)={vdd/2} v(outqp)={vdd/2} v(outqn)={vdd/2}

.control
source benches/measure.ngs
op

* 20 MHz steps, so both band edges are points
ac lin 81 400meg 2g
let s11max = vecmax(s11_db(v(rfin)))
let alna = db((v(xdut.lnap) - v(xdut.lnan))/v(rfin))
meas ac lna_gain_db find alna at=1g
echo "s11_db = $&s11max"

* curves for the datasheet, left in the run folder
set wr_singlescale
set wr_vecnames
let s11 = s11_db(v(rfin))
wrdata lna_s11.txt s11
wrdata lna_gain.txt alna

noise v(xdut.lnap, xdut.lnan) vrf lin 81 400meg 2g
setplot noise1
let nf = nf_db(inoise_spectrum, 50)
let nfmax = vecmax(nf)
let nfmin = vecmin(nf)
echo "nf_db = $&nfmax"
echo "nf_min_db = $&nfmin"
wrdata lna_nf.txt nf
.endc

.end
