sar_cal in manual mode at DC
* MODEL is replaced by the test with the include line of the logic's model card.
* man is high and man_code is 10110, so code must read 10110 with half and zero high.
MODEL
.model to_logic adc_bridge (in_low=0.6 in_high=1.2)
.model to_analog dac_bridge (out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
vclk clk 0 0
vrst rst_n 0 1.8
vcmp cmp 0 0
vman man 0 1.8
vm4 m4 0 1.8
vm3 m3 0 0
vm2 m2 0 1.8
vm1 m1 0 1.8
vm0 m0 0 0
ain [clk rst_n cmp man m4 m3 m2 m1 m0] [d_clk d_rst d_cmp d_man d4 d3 d2 d1 d0] to_logic
asar [d_clk d_rst d_cmp d_man d4 d3 d2 d1 d0] [c4 c3 c2 c1 c0 h s z st dn] sar_cal_logic
aout [c4 c3 c2 c1 c0 h s z st dn] [code4 code3 code2 code1 code0 half step zero strobe done] to_analog
.control
op
print v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(step) v(zero) v(strobe) v(done)
.endc
.end
