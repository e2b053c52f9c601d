rxfe drawn LNA noise figure, both transconductor pairs as load, en held high

.include benches/supply.inc

* RF port. The source resistor is held at 290 K for the noise figure. ngspice
* takes a resistor's temp relative to tnom (27 C), so -10.15 means 16.85 C.
Vrf srf 0 dc 0 ac 1
Rrf srf rfin 50 temp=-10.15

Ven en 0 {vdd}
xbias ibias ib_lna ib_gmi ib_gmq ib_tiai ib_tiaq ib_daci ib_dacq ib_trimi ib_trimq vdd 0 bias
xdut rfin lnap lnan ib_lna en vdd 0 lna
XCLP lnap 0 cparasitic c=25f
XCLN lnan 0 cparasitic c=25f

* I and Q transconductors; their outputs into the mixer side at 0.30 V through the switch resistance
xgmi lnap lnan gip gin ib_gmi vdd 0 gm
xgmq lnap lnan gqp gqn ib_gmq vdd 0 gm
Vmix smix 0 0.3
Rgip gip smix 50
Rgin gin smix 50
Rgqp gqp smix 50
Rgqn gqn smix 50

* the TIA and DAC sinks of the bias block, parked at mid supply
Vsink ssink 0 {vdd/2}
Rtiai ib_tiai ssink 1k
Rtiaq ib_tiaq ssink 1k
Rdaci ib_daci ssink 1k
Rdacq ib_dacq ssink 1k
Rtrimi ib_trimi ssink 1k
Rtrimq ib_trimq ssink 1k

.include cells/bias.spice
.include cells/gm.spice

.control
source benches/measure.ngs
op
* 20 MHz steps, so both band edges are points
noise v(lnap, lnan) vrf lin 81 400meg 2g
setplot noise1
let nf = nf_db(inoise_spectrum, 50)
let nfmax = vecmax(nf)
let nfmin = vecmin(nf)
echo "nf_db = $&nfmax"
echo "nf_min_db = $&nfmin"
.endc

.end
