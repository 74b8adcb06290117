* hunpeak top level

.include stage_wells.spice

.subckt hunpeak_core vdd vss inp inn outp outn vref b4 b3 b2 b1 b0 half step zero strobe cmp

* bias and trim
xbias vdd vss nbias pbias bias_ref
xdac vdd vss pbias nbias b4 b3 b2 b1 b0 half vbleed trim_dac

* signal path
xstage1 vdd vss inp inn midp midn nbias pbias vbleed sa1 sb1 gain_stage
xstage2 vdd vss midp midn outp outn nbias pbias vbleed sa2 sb2 gain_stage

* well junctions, which the stage leaves to its instance
xwells1 midn midp sa1 sb1 vdd stage_wells
xwells2 outn outp sa2 sb2 vdd stage_wells

* calibration path
xladder vdd vss vref stepd stepdb tapp tapn refp refn vcm cal_ladder
xinput vdd vss zero zerob tapp tapn rinp rinn repp repn replica_input
xreplica vdd vss rinp rinn repp repn nbias pbias vbleed replica_stage
xsampler vdd vss sample sampleb vcm repp repn xp xn cds_sampler
xcomparator vdd vss strobe xp xn refp refn cmp cmpb comparator

* time the sampler against the step
* The sampler tracks while step is low, so it holds the replica's output at the low step after
* the auto-zero. The taps move a delay gate after step, once the sampler has opened.
xsample step vss vss vdd vdd sample sky130_fd_sc_hd__inv_2
xstepd step vss vss vdd vdd stepd sky130_fd_sc_hd__dlygate4sd3_1

* complements for the switches
xstepdb stepd vss vss vdd vdd stepdb sky130_fd_sc_hd__inv_2
xzerob zero vss vss vdd vdd zerob sky130_fd_sc_hd__inv_2
xsampleb sample vss vss vdd vdd sampleb sky130_fd_sc_hd__inv_2

* wiring estimates
cwire_midp midp vss 8f
cwire_midn midn vss 8f
cwire_outp outp vss 10f
cwire_outn outn vss 10f
cwire_repp repp vss 5f
cwire_repn repn vss 5f
cwire_rinp rinp vss 3f
cwire_rinn rinn vss 3f
cwire_vbleed vbleed vss 20f
cwire_nbias nbias vss 20f

.ends hunpeak_core


.subckt hunpeak vdd vss inp inn outp outn vref clk rst_n man man_code4 man_code3 man_code2 man_code1
+ man_code0 done code4 code3 code2 code1 code0

* bridges with explicit 100 ps edges
* A single threshold leaves no unknown band, so a latch that settles half way in an operating
* point cannot make the table at rest drive unknown codes.
.model hunpeak_to_logic adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model hunpeak_to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

xcore vdd vss inp inn outp outn vref code4 code3 code2 code1 code0 half step zero strobe cmp
+ hunpeak_core

* sequencer; its model card (sar_cal_logic) is given by the testbench
ain [clk rst_n cmp_buf man man_code4 man_code3 man_code2 man_code1 man_code0]
+ [d_clk d_rst_n d_cmp d_man d_man4 d_man3 d_man2 d_man1 d_man0] hunpeak_to_logic
asar [d_clk d_rst_n d_cmp d_man d_man4 d_man3 d_man2 d_man1 d_man0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_step d_zero d_strobe d_done] sar_cal_logic
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_step d_zero d_strobe d_done]
+ [l_code4 l_code3 l_code2 l_code1 l_code0 l_half l_step l_zero l_strobe l_done] hunpeak_to_analog

* kit buffers at the logic boundary
xbuf_code4 l_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 l_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 l_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 l_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 l_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_half l_half vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbuf_step l_step vss vss vdd vdd step sky130_fd_sc_hd__buf_2
xbuf_zero l_zero vss vss vdd vdd zero sky130_fd_sc_hd__buf_2
xbuf_strobe l_strobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_done l_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_cmp cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_1

* wiring estimates
cwire_code4 code4 vss 5f
cwire_code3 code3 vss 5f
cwire_code2 code2 vss 5f
cwire_code1 code1 vss 5f
cwire_code0 code0 vss 5f
cwire_half half vss 5f
cwire_step step vss 5f
cwire_zero zero vss 5f
cwire_strobe strobe vss 5f
cwire_cmp cmp_buf vss 3f

.ends hunpeak
