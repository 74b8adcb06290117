hunpeak input offset before trim, code frozen at 16

.include ../spice/bias_ref.spice
.include ../spice/trim_dac.spice
.include ../spice/gain_stage.spice
.include ../spice/replica_stage.spice
.include ../spice/replica_input.spice
.include ../spice/cal_ladder.spice
.include ../spice/cds_sampler.spice
.include ../spice/comparator.spice
.include ../spice/hunpeak.spice
.include $ROOT/build/cosim/sar_cal_rest.spice

.param vref=0.9

vsupply vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rref vref_drive vref 50
vclk clk 0 0
vrst rst_n 0 {vdd}
vman man 0 {vdd}
vhigh code_high 0 {vdd}
vlow code_low 0 0

* differential input about vref, 50 ohm per side
vdiff diff 0 0
ein_p inp_drive cm diff 0 0.5
ein_n inn_drive cm diff 0 -0.5
vcm cm 0 {vref}
rinp inp_drive inp 50
rinn inn_drive inn 50

xdut vdd 0 inp inn outp outn vref clk rst_n man code_high code_low code_low code_low code_low
+ done code4 code3 code2 code1 code0 hunpeak
coutp outp 0 100f
coutn outn 0 100f

* Tighten the tolerances and take the slope across +/-5 mV. At the default reltol a 1 mV
* step sat inside the solver's tolerance on each output and read the gain 1.4 dB low at
* slow_cold.
.options reltol=1e-6 vntol=1e-9
.control
dc vdiff -5m 5m 5m
let out = v(outp) - v(outn)
let dc_gain = (out[2] - out[0]) / 10m
let vos_mv = -out[1] / dc_gain * 1000
print dc_gain vos_mv
.endc

.end
