sar_cal search against an ideal comparator
* MODEL and TARGET are replaced by the test. The comparator is a behavioural stand-in
* that is high during the strobe when the trial code exceeds TARGET, which is where a
* trial gain is too high. The final value counts half as 0.5 LSB.
MODEL
.model to_logic adc_bridge (in_low=0.6 in_high=1.2)
.model to_analog dac_bridge (out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
vclk clk 0 pulse(0 1.8 25n 100p 100p 24.9n 50n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n 1.8)
vman man 0 0
vlow low 0 0
ain [clk rst_n cmp man low low low low low] [d_clk d_rst d_cmp d_man d4 d3 d2 d1 d0] to_logic
asar [d_clk d_rst d_cmp d_man d4 d3 d2 d1 d0] [c4 c3 c2 c1 c0 h s z st dn] sar_cal_logic
aout [c4 c3 c2 c1 c0 h s z st dn] [code4 code3 code2 code1 code0 half step zero strobe done] to_analog
bvalue value 0 v = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0) + 0.5*v(half)) / 1.8
bcmp cmp 0 v = v(strobe) > 0.9 ? (v(value) > TARGET ? 1.8 : 0) : 0
.control
tran 1n 1.2u
meas tran t_reset when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let cycles = (t_done - t_reset) / 50n
let final = v(value)[length(v(value)) - 1]
print cycles final
.endc
.end
