* Sampler charge division and injection

.include ../spice/cds_sampler.spice
.include ../spice/comparator.spice

* defaults for a hand run
.param vdd=1.8 vref=0.9
.param vcmlevel={0.78*vref/0.9}

* supplies
vsup vdd 0 {vdd}

* ladder taps
vvcm vcm_src 0 {vcmlevel}
rvcm vcm_src vcm 5k
cvcm vcm 0 2p
vrefp refp_src 0 {vcmlevel+0.112}
rrefp refp_src refp 5k
crefp refp 0 2p
vrefn refn_src 0 {vcmlevel-0.112}
rrefn refn_src refn 5k
crefn refn 0 2p

* replica outputs
* a 224 mV differential step at 100 ns, centred on the 0.9 V common mode, and back at 150 ns
vstep wave 0 pulse(-1 1 100n 1n 1n 49n 200n)
bp inp_src 0 v = 0.9 + 0.056*v(wave)
bn inn_src 0 v = 0.9 - 0.056*v(wave)
rp inp_src inp 500
rn inn_src inn 500

* logic drivers
* the comparator stays in reset, so it loads xp and xn as it does before a decision
vzero zero_in 0 pulse({vdd} 0 50n 0.1n 0.1n 100n 200n)
vzerob zerob_in 0 pulse(0 {vdd} 50n 0.1n 0.1n 100n 200n)
vstrobe strobe_in 0 0
xbufzero zero_in 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2
xbufzerob zerob_in 0 0 vdd vdd zerob sky130_fd_sc_hd__buf_2
xbufstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* circuit under test
xsampler vdd 0 zero zerob vcm inp inn xp xn cds_sampler
xcomparator vdd 0 strobe xp xn refp refn cmp cmpb comparator

* logic loads
xloadp cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_1
xloadn cmpb 0 0 vdd vdd cmpb_out sky130_fd_sc_hd__buf_1

.control
save v(xp) v(xn) v(inp) v(inn)
tran 0.1n 200n
echo "transient done, sampling xp and xn at 49, 95, 145 and 199 ns"
let n = length(time)

* sample before and after zero falls, and after the step
let i_reset = floor(n - mean(time ge 49n)*n + 0.5)
let i_held = floor(n - mean(time ge 95n)*n + 0.5)
let i_step = floor(n - mean(time ge 145n)*n + 0.5)
let i_again = floor(n - mean(time ge 199n)*n + 0.5)
let dx_reset = v(xp)[i_reset] - v(xn)[i_reset]
let dx_held = v(xp)[i_held] - v(xn)[i_held]
let dx_step = v(xp)[i_step] - v(xn)[i_step]
let din_held = v(inp)[i_held] - v(inn)[i_held]
let din_step = v(inp)[i_step] - v(inn)[i_step]

* division and the load it implies
* Read the capacitance from the kit's own element, so the figure follows the MIM corner.
let division = (dx_step - dx_held)/(din_step - din_held)
let csample = @c.xsampler.xcp1.c1[capacitance] + @c.xsampler.xcp2.c1[capacitance]
let c_ff = 1e15*csample
let cp_ff = c_ff*(1/division - 1)
echo "division = $&division"
echo "c_ff = $&c_ff"
echo "cp_ff = $&cp_ff"

* injection when zero falls
let inject_mv = 1000*(dx_held - dx_reset)
let cm_before = (v(xp)[i_reset] + v(xn)[i_reset])/2
let cm_after = (v(xp)[i_held] + v(xn)[i_held])/2
let inject_cm_mv = 1000*(cm_after - cm_before)
echo "inject_mv = $&inject_mv"
echo "inject_cm_mv = $&inject_cm_mv"

* residue of the step after one cycle of reset
let reset_residue_mv = 1000*(v(xp)[i_again] - v(xn)[i_again])
echo "reset_residue_mv = $&reset_residue_mv"
.endc

.end
