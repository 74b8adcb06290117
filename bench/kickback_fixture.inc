* Kickback fixture, the ladder and the sampling capacitors

* supply and reference
vsupply_k vdd_k 0 {vdd}
vref_k vref_drive_k 0 {vref}
rref_k vref_drive_k vref_k 50

* ladder with the step high, as in a decision
vstep_k step_in_k 0 {vdd}
xbufstep_k step_in_k 0 0 vdd_k vdd_k step_k sky130_fd_sc_hd__buf_2
xinvstep_k step_k 0 0 vdd_k vdd_k stepb_k sky130_fd_sc_hd__inv_2
xladder_k vdd_k 0 vref_k step_k stepb_k rinp_k rinn_k refp_k refn_k vcm_k cal_ladder
crinp_k rinp_k 0 40f
crinn_k rinn_k 0 40f

* replica outputs
* The control block sets vdiff_k, and inp_k - inn_k moves by its value at 100 ns.
vdiff_k dctl_k 0 0.24
vwave_k wave_k 0 pulse(-1 1 100n 1n 1n 1u 2u)
bp_k inp_src_k 0 v = 0.9 + 0.25*v(dctl_k)*v(wave_k)
bn_k inn_src_k 0 v = 0.9 - 0.25*v(dctl_k)*v(wave_k)
rp_k inp_src_k inp_k 500
rn_k inn_src_k inn_k 500

* logic drivers
vzero_k zero_in_k 0 pulse({vdd} 0 50n 0.1n 0.1n 1u 2u)
vzerob_k zerob_in_k 0 pulse(0 {vdd} 50n 0.1n 0.1n 1u 2u)
vstrobe_k strobe_in_k 0 pulse(0 {vdd} 125n 0.1n 0.1n 25n 50n)
xbufzero_k zero_in_k 0 0 vdd_k vdd_k zero_k sky130_fd_sc_hd__buf_2
xbufzerob_k zerob_in_k 0 0 vdd_k vdd_k zerob_k sky130_fd_sc_hd__buf_2
xbufstrobe_k strobe_in_k 0 0 vdd_k vdd_k strobe_k sky130_fd_sc_hd__buf_2

* sampling capacitors, floating once zero falls at 50 ns
xsampler_k vdd_k 0 zero_k zerob_k vcm_k inp_k inn_k xp_k xn_k cds_sampler

* logic loads
xloadp_k cmp_k 0 0 vdd_k vdd_k cmp_out_k sky130_fd_sc_hd__buf_1
xloadn_k cmpb_k 0 0 vdd_k vdd_k cmpb_out_k sky130_fd_sc_hd__buf_1
