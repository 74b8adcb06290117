* cal_ladder levels, ratio and step settling
.include ../spice/cal_ladder.spice

* supplies
vdd vdd 0 {vdd}
vref_source vref_ideal 0 {vref}
rref vref_ideal vref_ramped 50

* power-up ramp, off until the last run
.param ramp=0
bramp vref_ramped vref v = -{vref}*{ramp}*max(0, 1 - time/0.2u)

* step and stepb from a logic buffer, 100 ps edges
vstep step_ideal 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
rstep step_ideal step 200
vstepb stepb_ideal 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd})
rstepb stepb_ideal stepb 200

xdut vdd 0 vref step stepb rinp rinn refp refn vcm cal_ladder

* Coupling capacitors in series with the replica gates (about 30 fF a side) and wiring
crinp rinp 0 40f
crinn rinn 0 40f

* Comparator hold caps on refp and refn and sampling caps on vcm, as placeholders
crefp refp 0 1p
crefn refn 0 1p
cvcm vcm 0 2p

.control
* output resistance of the taps
tf v(vcm) vref_source
let z_vcm_kohm = "output_impedance_at_V(vcm)" / 1e3
echo "z_vcm_kohm = $&z_vcm_kohm"
tf v(refp) vref_source
let z_refp_kohm = "output_impedance_at_V(refp)" / 1e3
echo "z_refp_kohm = $&z_refp_kohm"
tf v(refn) vref_source
let z_refn_kohm = "output_impedance_at_V(refn)" / 1e3
echo "z_refn_kohm = $&z_refn_kohm"
tf v(rinp) vref_source
let z_rinp_kohm = "output_impedance_at_V(rinp)" / 1e3
echo "z_rinp_kohm = $&z_rinp_kohm"

save v(rinp) v(rinn) v(refp) v(refn) v(vcm) i(vref_source)

* levels with step low
op
let vcm_v = v(vcm)
let refp_v = v(refp)
let refn_v = v(refn)
let threshold_mv = (v(refp) - v(refn)) * 1e3
let i_string_ua = -i(vref_source) * 1e6
echo "vcm_v = $&vcm_v"
echo "refp_v = $&refp_v"
echo "refn_v = $&refn_v"
echo "threshold_mv = $&threshold_mv"
echo "i_string_ua = $&i_string_ua"
set threshold = $&threshold_mv

* step up at 100 ns and down at 300 ns
tran 10p 500n 0 20p
let diff = v(rinp) - v(rinn)
meas tran low_before find diff at=99n
meas tran high find diff at=299n
meas tran low_after find diff at=499n
let step_mv = (high - low_before) * 1e3
let ratio = $threshold / step_mv
echo "step_mv = $&step_mv"
echo "ratio = $&ratio"

* last sample outside 0.1 mV of the settled value, after each edge
let rising = (time gt 100.05n) * (time lt 299n)
let falling = (time gt 300.05n) * (time lt 499n)
let late_rise = vecmax((abs(diff - high) gt 1e-4) * rising * time)
let late_fall = vecmax((abs(diff - low_after) gt 1e-4) * falling * time)
let settle_rise_ns = (late_rise - 100.05n) * 1e9
let settle_fall_ns = (late_fall - 300.05n) * 1e9
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_rise_ns
  let settle_ns = settle_fall_ns
end
if settle_ns < 0
  let settle_ns = 0
end
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_ns = $&settle_ns"

* ratio at the first decision after a power-up with vref rising with vdd
* rst_n rises 2 us after the supply settles, and the MSB decision comes 0.35 us later.
set settled = $&ratio
alterparam ramp=1
reset
tran 2n 2.56u 0 10n
let power_up = (v(refp) - v(refn)) / (2 * (v(rinn) - v(rinp)))
meas tran ratio_first find power_up at=2.55u
let settle_db = abs(20 * log10(ratio_first / $settled))
echo "settle_db = $&settle_db"
.endc

.end
