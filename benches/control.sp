* cerslope control in d_cosim with its interface cells
* Included by the converter benches, which define tclk, trelease and the
* converter whose phases are sample_a, reset_a, charge_a and bypass_a and
* whose comparator is comp_a. The logic runs on vddd from t = 0.

* logic supply
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
CDDD vddd 0 100p

* clock and reset into the logic through kit buffers
VCLK clk_src 0 PULSE(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk_in 100
XCLKBUF clk_a clk_in vddd 0 sg13g2_buf_1
VRST rst_src 0 PWL(0 0 {trelease} 0 {trelease+1n} {vddd})
RRST rst_src rst_in 100
XRSTBUF rst_a rst_in vddd 0 sg13g2_buf_1
XCOMPBUF comp_b comp_a vddd 0 sg13g2_buf_1

* control
ABRIDGEIN [clk_a rst_a comp_b] [clk_d rst_d comp_d] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
* d_cosim takes each vector most significant bit first
ACTRL [comp_d rst_d clk_d] [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ over_d valid_d bypass_d charge_d reset_d sample_d] control
.model control d_cosim simulation="$ROOT/build/cosim/cerslope_cosim.so"

* phases through kit inverter pairs to the shifters
ABRIDGEPH [sample_d reset_d charge_d bypass_d] [sample_x reset_x charge_x bypass_x] bridge_phase
.model bridge_phase dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
XINVS1 sample_y sample_x vddd 0 sg13g2_inv_1
XINVS2 sample_a sample_y vddd 0 sg13g2_inv_1
XINVR1 reset_y reset_x vddd 0 sg13g2_inv_1
XINVR2 reset_a reset_y vddd 0 sg13g2_inv_1
XINVC1 charge_y charge_x vddd 0 sg13g2_inv_1
XINVC2 charge_a charge_y vddd 0 sg13g2_inv_1
XINVB1 bypass_y bypass_x vddd 0 sg13g2_inv_1
XINVB2 bypass_a bypass_y vddd 0 sg13g2_inv_1

* result readout, 1 V high
ABRIDGEOUT [valid_d over_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d]
+ [valid over code0 code1 code2 code3 code4 code5 code6 code7] bridge_readout
.model bridge_readout dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
