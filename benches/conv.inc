* rxfe channel with one tone, DACs at 1000000: conversion gain and supply power
* Expects the parameters flo, frf, prf and ton. The model bench runs its channel from it.

.include benches/stimulus.inc
.include cells/rxfe.spice
.include benches/trim_mid.inc
.include benches/dac_mid.inc

.control
save v(rfin) v(outip) v(outin) i(vdd) v(vdd) v(tap_flo) v(tap_frf) v(xdut.xgmi.drain_p) v(xdut.xgmi.drain_n)

* 30 ns to settle, then 40 ns, a whole number of LO periods at 0.4, 1 and 2 GHz
tran 20p 70n 30n
meas tran isup avg i(vdd) from=30n to=70n
let pw = -isup*v(vdd)[0]*1e3
echo "power_mw = $&pw"

let port_x = v(rfin)
let port_f = v(tap_frf)[0]
source benches/tone_port.ngs

linearize v(outip) v(outin) v(tap_flo) v(tap_frf) v(xdut.xgmi.drain_p) v(xdut.xgmi.drain_n)
let fit_t = time
let tone_out = v(outip) - v(outin)
let tone_fif = v(tap_frf)[0] - v(tap_flo)[0]
source benches/tone_gain.ngs

let vdrain = v(xdut.xgmi.drain_p) - v(xdut.xgmi.drain_n)
let swing = (vecmax(vdrain) - vecmin(vdrain))*1e3
echo "drain_swing_mvpp = $&swing"
.endc
