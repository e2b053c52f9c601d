* rxfe LNA at the tone frequency for the model: voltage gain to the transconductor gates with both pairs as
* load, the port's share of the source e.m.f., and each output's impedance with no load
* Expects the parameter frf.

.include benches/supply.inc
Ven sen 0 {vdd}
Ren sen en 1k

* loaded LNA, as in the channel
Vrf srf 0 dc 0 ac 1
Rrf srf rfin 50
xbias ibias ib_lna ib_gmi ib_gmq ib_tiai ib_tiaq ib_daci ib_dacq ib_trimi ib_trimq vdd 0 bias
xlna rfin lnap lnan ib_lna en vdd 0 lna
XCLP lnap 0 cparasitic c=25f
XCLN lnan 0 cparasitic c=25f
xgmi lnap lnan gip gin ib_gmi vdd 0 gm
xgmq lnap lnan gqp gqn ib_gmq vdd 0 gm

* transconductor outputs into the mixer side at 0.30 V through the switch resistance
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

* Two more LNAs, each with a bias block of its own and a matched port, give the output impedance of one
* side with nothing on it. A unit current into that side is the only source of each.
.subckt bare rfin outp outn vdd
Ibias 0 ibias 100u
Rbias 0 ibias 1meg
xbias ibias ib_lna ib_gmi ib_gmq ib_tiai ib_tiaq ib_daci ib_dacq ib_trimi ib_trimq vdd 0 bias
Rgmi ib_gmi 0 10k
Rgmq ib_gmq 0 10k
Rtiai vdd ib_tiai 10k
Rtiaq vdd ib_tiaq 10k
Rdaci vdd ib_daci 10k
Rdacq vdd ib_dacq 10k
Rtrimi vdd ib_trimi 10k
Rtrimq vdd ib_trimq 10k
Rrf rfin 0 50
xlna rfin outp outn ib_lna vdd vdd 0 lna
.ends
xbarep rfinp barep_p barep_n vdd bare
xbaren rfinn baren_p baren_n vdd bare
Ibarep 0 barep_p dc 0 ac 1
Ibaren 0 baren_n dc 0 ac 1

Vtap_frf tap_frf 0 {frf}

.control
save all
op
let lnap_dc = v(lnap)
let lnan_dc = v(lnan)
echo "lnap_dc = $&lnap_dc"
echo "lnan_dc = $&lnan_dc"
let tone = v(tap_frf)
ac lin 1 $&tone $&tone

let omega = 2*pi*real(frequency)
let lna = (v(lnap) - v(lnan))/v(rfin)
let lna_gain_vv = mag(lna)
let port_ratio = mag(v(rfin))

* each side's output impedance as a resistor and a capacitor in parallel
let yp = 1/v(barep_p)
let yn = 1/v(baren_n)
let zout_p_ohm = 1/real(yp)
let zout_p_ff = imag(yp)/omega*1e15
let zout_n_ohm = 1/real(yn)
let zout_n_ff = imag(yn)/omega*1e15

echo "lna_gain_vv = $&lna_gain_vv"
echo "port_ratio = $&port_ratio"
echo "zout_p_ohm = $&zout_p_ohm"
echo "zout_p_ff = $&zout_p_ff"
echo "zout_n_ohm = $&zout_n_ohm"
echo "zout_n_ff = $&zout_n_ff"
.endc
