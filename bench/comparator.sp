* Comparator offset with the sampling capacitors in place

.include ../spice/cds_sampler.spice
.include ../spice/comparator.spice

* defaults for a hand run
.param vdd=1.8 vref=0.9
.param vcmlevel={0.78*vref/0.9}

* supplies
vsup vdd 0 {vdd}
vsa vdd_sa 0 {vdd}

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
* the step source swings -1 to +1, so inp - inn moves by exactly the value of vdiff
vdiff dctl 0 0.26
vstep wave 0 pulse(-1 1 100n 1n 1n 1u 2u)
bp inp_src 0 v = 0.9 + 0.25*v(dctl)*v(wave)
bn inn_src 0 v = 0.9 - 0.25*v(dctl)*v(wave)
rp inp_src inp 500
rn inn_src inn 500

* logic drivers
vzero zero_in 0 pulse({vdd} 0 50n 0.1n 0.1n 1u 2u)
vzerob zerob_in 0 pulse(0 {vdd} 50n 0.1n 0.1n 1u 2u)
vstrobe strobe_in 0 pulse(0 {vdd} 125n 0.1n 0.1n 25n 50n)
xbufzero zero_in 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2
xbufzerob zerob_in 0 0 vdd vdd zerob sky130_fd_sc_hd__buf_2
xbufstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* circuit under test
xsampler vdd 0 zero zerob vcm inp inn xp xn cds_sampler
xcomparator vdd_sa 0 strobe xp xn refp refn cmp cmpb comparator

* logic loads
xloadp cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_1
xloadn cmpb 0 0 vdd vdd cmpb_out sky130_fd_sc_hd__buf_1

* start every run with the latch cleared
.nodeset v(cmp)=0 v(cmpb)={vdd}

.control
save v(vdd) v(xp) v(xn) v(refp) v(refn) v(refp_src) v(refn_src) v(strobe) v(cmp) v(xcomparator.sl) v(xcomparator.sr) i(vsa)

* search bounds on D, in volts
let bound_low = 0.18
let bound_high = 0.38
let low = bound_low
let high = bound_high
let rel_low = 0
let rel_high = 0
let dx_low = 0
let dx_high = 0
let k = 0

* bisect D, one decision per transient
while k < 12
  let d = (low + high)/2
  alter @vdiff[dc] = d
  tran 0.2n 160n
  let n = length(time)
  let before = time ge 124n
  let idx = floor(n - mean(before)*n + 0.5)
  let dx = v(xp)[idx] - v(xn)[idx]
  let rel = dx - v(refp)[idx] + v(refn)[idx]
  let half = v(vdd)[0]/2
  let decided = v(cmp)[n-1]
  let d_mv = 1000*d
  let rel_mv = 1000*rel
  if decided gt half
    let high = d
    let rel_high = rel
    let dx_high = dx
    echo "decision $&k: D $&d_mv mV, A-B offset $&rel_mv mV, cmp high"
  else
    let low = d
    let rel_low = rel
    let dx_low = dx
    echo "decision $&k: D $&d_mv mV, A-B offset $&rel_mv mV, cmp low"
  end
  let k = k + 1
end

* report the trip point unless the search ran into a bound
if (low gt bound_low) & (high lt bound_high)
  let trip_in_mv = 500*(low + high)
  let offset_mv = 500*(rel_low + rel_high)
  echo "trip_in_mv = $&trip_in_mv"
  echo "offset_mv = $&offset_mv"
  let threshold = v(refp_src)[0] - v(refn_src)[0]
  let offset_dc_mv = 500*(dx_low + dx_high) - 1000*threshold
  echo "offset_dc_mv = $&offset_dc_mv"
else
  echo "search stopped at a bound, low $&low V, high $&high V"
end

* time a decision about 1 mV past the trip, and take the charge of one 50 ns cycle
alter @vdiff[dc] = high + 0.0012
tran 0.02n 160n
let n = length(time)
let half = v(vdd)[0]/2
let window_end = floor(n - mean(time ge 149n)*n + 0.5)
let window = (time gt 125n) & (time lt 149n)
let risen = window & (v(strobe) gt half)
let t_strobe = time[window_end - floor(mean(risen)*n + 0.5)]
let latched = window & (abs(v(xcomparator.sl) - v(xcomparator.sr)) gt half)
if mean(latched) gt 0
  let t_latch = time[window_end - floor(mean(latched)*n + 0.5)]
  let decision_ns = 1e9*(t_latch - t_strobe)
  echo "decision_ns = $&decision_ns"
else
  echo "the latch did not resolve 1 mV past the trip"
end
let charge = integ(-i(vsa))
let start = time ge 110n
let i0 = floor(n - mean(start)*n + 0.5)
let supply_ua = 1e6*(charge[n-1] - charge[i0])/50n
echo "supply_ua = $&supply_ua"
.endc

.end
