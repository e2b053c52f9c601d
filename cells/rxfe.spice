* rxfe channel: LNA, I path, Q load, offset DAC and comparator

.subckt rxfe rfin lo0 lo90 lo180 lo270 clk ibias d6 d5 d4 d3 d2 d1 d0 done cmp outip outin outqp outqn vdd vss

* bias
xbias ibias ib_lna ib_gmi ib_gmq ib_tiai ib_tiaq ib_daci ib_dacq vdd vss bias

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
xmixi gip gin ifip ifin l0 l180 vss mixer
xtiai ifip ifin outip outin ib_tiai vdd vss tia
xdac ifip ifin d6 d5 d4 d3 d2 d1 d0 ib_daci vdd vss idac
xcmpi outip outin clk cmp vdd vss cmp

* Q load
xgmq lnap lnan gqp gqn ib_gmq vdd vss gm
xmixq gqp gqn ifqp ifqn l90 l270 vss mixer
xtiaq ifqp ifqn outqp outqn ib_tiaq vdd vss tia
xdacq ifqp ifqn vdd vss vss vss vss vss vss ib_dacq vdd vss idac $ held at 1000000, same input CM as I
xcmpq outqp outqn clk cmpq vdd vss cmp
XCCQ cmpq vss cparasitic c=5f $ unused decision

* output routes
XCOIP outip vss cparasitic c=15f
XCOIN outin vss cparasitic c=15f
XCOQP outqp vss cparasitic c=15f
XCOQN outqn vss cparasitic c=15f

.ends rxfe
