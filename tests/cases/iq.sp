I/Q gain, phase and image rejection on records with known answers
* Each pair is written as A cos(2 pi f t + phase) plus an offset, over 1.5 periods of a 10 MHz IF.
* Q 1.01 against I 1, leading by 91 degrees with the RF above the LO, gives 39.961 dB.
V1 a 0 0
R1 a 0 1k
.control
tran 0.1n 150n 0 0.1n
linearize v(a)
let fit_t = time
let iq_f = 10e6
let w = 2*pi*iq_f*fit_t
let rad = pi/180

* Q larger, leading by 91
let iq_i = 0.01 + cos(w + 20*rad)
let iq_q = -0.02 + 1.01*cos(w + 111*rad)
let iq_side = 1
source benches/iq.ngs
echo "a_gain_db = $&iq_gain_db"
echo "a_phase_deg = $&iq_phase_deg"
echo "a_irr_db = $&iq_irr_db"

* I larger, same phases
let iq_i = 1.01*cos(w + 20*rad)
let iq_q = cos(w + 111*rad)
source benches/iq.ngs
echo "b_gain_db = $&iq_gain_db"
echo "b_irr_db = $&iq_irr_db"

* RF below the LO: Q lags by 91
let iq_i = cos(w)
let iq_q = 1.01*cos(w - 91*rad)
let iq_side = -1
source benches/iq.ngs
echo "c_phase_deg = $&iq_phase_deg"
echo "c_irr_db = $&iq_irr_db"

* records of case a swapped: the tone lands on the image side
let iq_i = -0.02 + 1.01*cos(w + 111*rad)
let iq_q = 0.01 + cos(w + 20*rad)
let iq_side = 1
source benches/iq.ngs
echo "d_gain_db = $&iq_gain_db"
echo "d_irr_db = $&iq_irr_db"

* Q twice I, exactly in quadrature
let iq_i = cos(w)
let iq_q = 2*cos(w + 90*rad)
source benches/iq.ngs
echo "e_gain_db = $&iq_gain_db"
echo "e_irr_db = $&iq_irr_db"

* 10 degrees either side of quadrature
let iq_i = cos(w)
let iq_q = cos(w + 100*rad)
source benches/iq.ngs
echo "f_phase_deg = $&iq_phase_deg"
echo "f_irr_db = $&iq_irr_db"
let iq_q = cos(w + 80*rad)
source benches/iq.ngs
echo "g_phase_deg = $&iq_phase_deg"
echo "g_irr_db = $&iq_irr_db"
.endc
.end
