* rxfe I path for the model: transconductor, mixer, TIA, DAC at 1000000 and comparator, driven by an ideal
* differential tone behind each LNA output's impedance, LO switching
* Expects the parameters flo, frf, the source amplitude vsrc (differential, volts), the LNA's output levels
* lnap_dc and lnan_dc, and its output impedances zout_p_ohm, zout_p_ff, zout_n_ohm and zout_n_ff.

.include benches/clocks.inc
.include benches/dac_mid.inc
.include benches/trim_mid.inc

xbias ibias ib_lna ib_gmi ib_gmq ib_tiai ib_tiaq ib_daci ib_dacq ib_trimi ib_trimq vdd 0 bias
Rlna ib_lna 0 10k
Rgmq ib_gmq 0 10k
Rtiaq vdd ib_tiaq 10k
Rdacq vdd ib_dacq 10k
Rtrimq vdd ib_trimq 10k

* the LNA's two sides: a tone in antiphase behind each output's impedance
Vsp sp 0 dc {lnap_dc} sin({lnap_dc} {vsrc/2} {frf})
Vsn sn 0 dc {lnan_dc} sin({lnan_dc} {vsrc/2} {frf} 0 0 180)
Rzp sp lnap {zout_p_ohm}
Czp sp lnap {zout_p_ff*1e-15}
Rzn sn lnan {zout_n_ohm}
Czn sn lnan {zout_n_ff*1e-15}
XCLP lnap 0 cparasitic c=25f
XCLN lnan 0 cparasitic c=25f

* I path, as in the channel
xlo0 lo0 l0 vdd 0 lobuf
xlo180 lo180 l180 vdd 0 lobuf
xgmi lnap lnan gip gin ib_gmi vdd 0 gm
xmixi gip gin ifip ifin l0 l180 bip bin 0 mixer
xtrimi bip bin ti5 ti4 ti3 ti2 ti1 ti0 ib_trimi vdd 0 gtrim
xtiai ifip ifin outip outin ib_tiai vdd 0 tia
xdaci ifip ifin di6 di5 di4 di3 di2 di1 di0 ib_daci vdd 0 idac
xcmpi outip outin clk done cmpi vdd 0 cmp
Ccmpi cmpi 0 5f
XCOIP outip 0 cparasitic c=15f
XCOIN outin 0 cparasitic c=15f

Vtap_flo tap_flo 0 {flo}
Vtap_frf tap_frf 0 {frf}

.control
save v(lnap) v(lnan) v(outip) v(outin) v(tap_flo) v(tap_frf)

* as the conv bench: 30 ns to settle, then 40 whole LO periods
tran 20p 70n 30n
let port_x = v(lnap) - v(lnan)
let port_f = v(tap_frf)[0]
source benches/tone_port.ngs

linearize v(outip) v(outin) v(tap_flo) v(tap_frf)
let fit_t = time
let tone_out = v(outip) - v(outin)
let tone_fif = v(tap_frf)[0] - v(tap_flo)[0]
source benches/tone_gain.ngs
.endc
