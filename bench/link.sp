hunpeak link: calibration from power-up, then PRBS7 at 1.25 Gb/s

.include ../spice/bias_ref.spice
.include ../spice/trim_dac.spice
.include ../spice/gain_stage.spice
.include ../spice/replica_stage.spice
.include ../spice/replica_input.spice
.include ../spice/cal_ladder.spice
.include ../spice/cds_sampler.spice
.include ../spice/comparator.spice
.include ../spice/hunpeak.spice
.include $ROOT/build/cosim/sar_cal_cosim.spice
.include prbs7_source.inc

.param vref=0.9
.param tclk=50n
.param trst=2.2u
.param tdata=3.25u

* supply ramp and reference
vsupply supply 0 pwl(0 0 0.2u {vdd})
rsupply supply vdd 0.1
vref_src vref_drive 0 {vref}
rref vref_drive vref 50

* clock, reset and mode pins
vclk clk_drive 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrst rst_drive rst_n 50
vman man 0 0
vcode code_in 0 0

* data source, 50 ohm per side
vcm cm 0 {vref}
xdata data_p data_n cm prbs7_source start={tdata}
rinp data_p inp 50
rinn data_n inn 50

xdut vdd 0 inp inn outp outn vref clk rst_n man code_in code_in code_in code_in code_in
+ done code4 code3 code2 code1 code0 hunpeak

* next-stage load
coutp outp 0 100f
coutn outn 0 100f

.save v(vdd) v(outp) v(outn) v(done) v(rst_n) i(vsupply) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 20p 3.37u 0 0.5n
meas tran t_reset when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let cal_cycles = (t_done - t_reset) / 50n
print cal_cycles
meas tran supply_current avg i(vsupply) from=2.25u to=3.15u
let power_mw = -supply_current * 1e3 * v(vdd)[length(v(vdd)) - 1]
print power_mw
let found = 16 * (v(code4) gt 0.9) + 8 * (v(code3) gt 0.9) + 4 * (v(code2) gt 0.9) + 2 * (v(code1) gt 0.9) + (v(code0) gt 0.9)
let found_code = found[length(found) - 1]
print found_code
let vod = v(outp) - v(outn)
write link.raw vod
.endc

.end
