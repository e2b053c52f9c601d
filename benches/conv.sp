rxfe conversion gain and supply power, DAC at 1000000

.param flo=1e9 frf={flo+10e6} prf=-40 ton=0

.include benches/conv.inc

.end
