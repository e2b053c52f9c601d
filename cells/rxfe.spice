* rxfe channel: LNA, I and Q paths, offset DACs, comparators and IIP2 trims

.subckt rxfe rfin lo0 lo90 lo180 lo270 clk ibias di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 done
+ cmpi cmpq ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 outip outin outqp outqn vdd vss

* bias
xbias ibias ib_lna ib_gmi ib_gmq ib_tiai ib_tiaq ib_daci ib_dacq ib_trimi ib_trimq vdd vss bias

* LNA, loaded by both transconductor pairs, muted until the search is done
xlna rfin lnap lnan ib_lna done vdd vss lna
XCLP lnap vss cparasitic c=25f $ route to both pairs
XCLN lnan vss cparasitic c=25f

* LO buffers, one a phase
xlo0 lo0 l0 vdd vss lobuf
xlo90 lo90 l90 vdd vss lobuf
xlo180 lo180 l180 vdd vss lobuf
xlo270 lo270 l270 vdd vss lobuf

* I path
xgmi lnap lnan gip gin ib_gmi vdd vss gm
xmixi gip gin ifip ifin l0 l180 bip bin vss mixer
xtrimi bip bin ti5 ti4 ti3 ti2 ti1 ti0 ib_trimi vdd vss gtrim
xtiai ifip ifin outip outin ib_tiai vdd vss tia
xdaci ifip ifin di6 di5 di4 di3 di2 di1 di0 ib_daci vdd vss idac
xcmpi outip outin clk done cmpi vdd vss cmp $ clock stopped once done rises

* Q path
xgmq lnap lnan gqp gqn ib_gmq vdd vss gm
xmixq gqp gqn ifqp ifqn l90 l270 bqp bqn vss mixer
xtrimq bqp bqn tq5 tq4 tq3 tq2 tq1 tq0 ib_trimq vdd vss gtrim
xtiaq ifqp ifqn outqp outqn ib_tiaq vdd vss tia
xdacq ifqp ifqn dq6 dq5 dq4 dq3 dq2 dq1 dq0 ib_dacq vdd vss idac
xcmpq outqp outqn clk done cmpq vdd vss cmp

* output routes
XCOIP outip vss cparasitic c=15f
XCOIN outin vss cparasitic c=15f
XCOQP outqp vss cparasitic c=15f
XCOQN outqn vss cparasitic c=15f

.ends rxfe
