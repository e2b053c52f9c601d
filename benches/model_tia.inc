* rxfe TIA closed-loop transimpedance with the DAC at 1000000

.include benches/held.inc

xbias ibias ib_lna ib_gmi ib_gmq ib_tiai ib_tiaq ib_daci ib_dacq ib_trimi ib_trimq vdd 0 bias
xtia ifp ifn outp outn ib_tiai vdd 0 tia
xdac ifp ifn di6 di5 di4 di3 di2 di1 di0 ib_daci vdd 0 idac
Cout outp 0 20f
Cout2 outn 0 20f

* differential test current
Iinp 0 ifp dc 0 ac 0.5
Iinn 0 ifn dc 0 ac 0.5 180

.nodeset v(ifp)=0.3 v(ifn)=0.3 v(outp)={vdd/2} v(outn)={vdd/2}

.control
op
ac dec 40 1meg 3g
let ztia = v(outp) - v(outn)
let zdb = db(ztia)
let low = zdb[0]
let corner = low - 3.0103
meas ac fpole when zdb=corner fall=1
let rf_ohm = mag(ztia[0])
let fpole_hz = fpole
echo "rf_ohm = $&rf_ohm"
echo "fpole_hz = $&fpole_hz"
.endc
