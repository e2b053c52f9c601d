rxfe loop stability: TIA differential and common-mode loops, transconductor drain loop

* The I path is built from the parts of gm, tia and ota so that each loop opens at a subcircuit port.
* The mixer sits in one conducting phase, so the TIA sees the transconductor through two switches.

.include benches/held.inc

xlo0 lo0 l0 vdd 0 lobuf
xlo90 lo90 l90 vdd 0 lobuf
xlo180 lo180 l180 vdd 0 lobuf
xlo270 lo270 l270 vdd 0 lobuf

* RF port
Vrf srf 0 0
Rrf srf rfin 50

* Switch gates are AC-coupled, so the held lo0 and lo90 pairs are turned on through their bias lines
* and the other two held off.
Rbip vdd bip 1k
Rbin bin 0 1k
Rbqp vdd bqp 1k
Rbqn bqn 0 1k
Rtrimi vdd ib_trimi 10k
Rtrimq vdd ib_trimq 10k

* bias, LNA and Q load, closed
xbias ibias ib_lna ib_gmi ib_gmq ib_tiai ib_tiaq ib_daci ib_dacq ib_trimi ib_trimq vdd 0 bias
xlna rfin lnap lnan ib_lna done vdd 0 lna
xgmq lnap lnan gqp gqn ib_gmq vdd 0 gm
xmixq gqp gqn ifqp ifqn l90 l270 bqp bqn 0 mixer
xtiaq ifqp ifqn outqp outqn ib_tiaq vdd 0 tia
xdacq ifqp ifqn dq6 dq5 dq4 dq3 dq2 dq1 dq0 ib_dacq vdd 0 idac
xcmpq outqp outqn clk done cmpq vdd 0 cmp

* I transconductor, drain loop opened at pgate
xgmc lnap lnan gip gin ib_gmi pg_core drain_p drain_n vdd 0 gm_core
xgmf drain_p drain_n pg_amp vdd 0 gm_cmfb
Vpg pg_core pg_amp dc 0 ac 0
Ipg 0 pg_amp dc 0 ac 0

* I mixer
xmixi gip gin ifip ifin l0 l180 bip bin 0 mixer

* I TIA: differential loop opened at the OTA outputs, common-mode loop at its control node
xcore ifip ifin oap oan pcm_core ib_tiai vdd 0 ota_core
xcmfb oap oan pcm_amp ib_tiai vdd 0 ota_cmfb
Vcm pcm_core pcm_amp dc 0 ac 0
Icm 0 pcm_amp dc 0 ac 0
Vdp outip oap dc 0 ac 0
Vdn outin oan dc 0 ac 0
Idp 0 oap dc 0 ac 0
Idn 0 oan dc 0 ac 0
xfb outip outin ifip ifin ib_tiai vdd 0 tia_fb

* DAC and comparator on the I TIA
xdaci ifip ifin di6 di5 di4 di3 di2 di1 di0 ib_daci vdd 0 idac
xcmpi outip outin clk done cmpi vdd 0 cmp

* At slow_cold gmin and source stepping fail from a cold start with the extracted LNA. A 1 Gohm shunt on
* every node (1 nA a volt, far below any bias current here) and the TIA nodes started from their design
* levels let it converge.
.option rshunt=1e9
.nodeset v(ifip)=0.3 v(ifin)=0.3 v(ifqp)=0.3 v(ifqn)=0.3
.nodeset v(outip)={vdd/2} v(outin)={vdd/2} v(outqp)={vdd/2} v(outqn)={vdd/2}

.control
source benches/measure.ngs
op

* highest NMOS gate that a bias mirror or replica sets
let highest = 0
foreach gate ibias ib_lna xlna.gcs xlna.gcg xlna.gr ib_gmi xgmc.gate_p xgmc.gate_n ib_gmq xgmq.xcore.gate_p xgmq.xcore.gate_n xcore.cm1 xcmfb.na xcmfb.nb xfb.nref xtiaq.xamp.xcore.cm1 xtiaq.xfb.nref
  if v($gate) > highest
    let highest = v($gate)
  end
end
let headroom = v(vdd) - highest
echo "mirror_headroom_v = $&headroom"

* TIA input common modes, I with its DAC at 1000000 and Q with its held DAC
let cm_i = (v(ifip) + v(ifin))/2
let cm_q = (v(ifqp) + v(ifqn))/2
echo "tia_i_cm_v = $&cm_i"
echo "tia_q_cm_v = $&cm_q"

* held switch gates: the lo0 and lo90 pairs on, the lo180 and lo270 pairs off
let gate_i_on = v(xmixi.gp)
let gate_q_on = v(xmixq.gp)
let gate_i_off = v(xmixi.gn)
let gate_q_off = v(xmixq.gn)
echo "held_gate_i_on_v = $&gate_i_on"
echo "held_gate_q_on_v = $&gate_q_on"
echo "held_gate_i_off_v = $&gate_i_off"
echo "held_gate_q_off_v = $&gate_q_off"

* voltage injection, then current injection, at each break
alter vdp acmag=1
alter vdn acmag=1
alter vdn acphase=180
ac dec 40 10k 20g
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
alter idn acphase=180
ac dec 40 10k 20g
alter idp acmag=0
alter idn acmag=0
alter vcm acmag=1
ac dec 40 10k 20g
alter vcm acmag=0
alter icm acmag=1
ac dec 40 10k 20g
alter icm acmag=0
alter vpg acmag=1
ac dec 40 10k 20g
alter vpg acmag=0
alter ipg acmag=1
ac dec 40 10k 20g

* TIA differential loop
let tloop = tian(-(ac1.v(oap) - ac1.v(oan))/(ac1.v(outip) - ac1.v(outin)), (2 + ac2.i(vdp) - ac2.i(vdn))/(ac2.i(vdn) - ac2.i(vdp)))
source benches/pm.ngs
let pm_dm = pm_loop
let fc_dm = fc_loop
set wr_singlescale
set wr_vecnames
wrdata tia_loop.txt tloop_db tloop_ph

* TIA common-mode loop
let tloop = tian(-ac3.v(pcm_amp)/ac3.v(pcm_core), -(1 + ac4.i(vcm))/ac4.i(vcm))
source benches/pm.ngs
let pm_cm = pm_loop
let fc_cm = fc_loop

* transconductor drain loop
let tloop = tian(-ac5.v(pg_amp)/ac5.v(pg_core), -(1 + ac6.i(vpg))/ac6.i(vpg))
source benches/pm.ngs

echo "pm_deg = $&pm_dm"
echo "fc_hz = $&fc_dm"
echo "cm_pm_deg = $&pm_cm"
echo "cm_fc_hz = $&fc_cm"
echo "gm_cm_pm_deg = $&pm_loop"
echo "gm_cm_fc_hz = $&fc_loop"
.endc

.end
