* rxfe offset searches beside the channel: SAR logic through d_cosim
* Expects the parameter trel (reset release). The logic takes its clock from the I comparator's
* buffered clock, so both see the same edge, and that clock stops with the comparators' once done rises.

Vrst srst 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Rrst srst rst_n 50

Alogic_in [xdut.xcmpi.clkbuf rst_n cmpi cmpq] [clk_d rst_n_d cmpi_d cmpq_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
Alogic [clk_d rst_n_d cmpi_d cmpq_d]
+ [done_d di6_d di5_d di4_d di3_d di2_d di1_d di0_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d] sar
.model sar d_cosim(simulation="$ROOT/build/logic/sar_cal_cosim.so" delay=100p)
Alogic_out [done_d di6_d di5_d di4_d di3_d di2_d di1_d di0_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d]
+ [done di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

Vtap_trel tap_trel 0 {trel}
