* Comparator offset with the sampling capacitors in place

.include ../spice/cds_sampler.spice
.include ../spice/comparator.spice
.include ../spice/cal_ladder.spice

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

* Kickback copy on the ladder's own taps. It comes after the offset circuit,
* so it leaves that circuit's mismatch draws in place.
.include kickback_fixture.inc
xcomparator_k vdd_k 0 strobe_k xp_k xn_k refp_k refn_k cmp_k cmpb_k comparator

* start every run with the latch cleared
.nodeset v(cmp)=0 v(cmpb)={vdd} v(cmp_k)=0 v(cmpb_k)={vdd}

.control
save v(vdd) v(xp) v(xn) v(refp) v(refn) v(refp_src) v(refn_src) v(strobe) v(cmp) v(xcomparator.sl) v(xcomparator.sr) i(vsa) v(vdd_k) v(xp_k) v(xn_k) v(refp_k) v(refn_k) v(strobe_k) v(cmp_k) v(xcomparator_k.sl) v(xcomparator_k.sr)

* search bounds on D, in volts
let bound_low = 0.18
let bound_high = 0.38
let low = bound_low
let high = bound_high
let rel_low = 0
let rel_high = 0
let dx_low = 0
let dx_high = 0
let rel_first = 0
let rel_second = 0
let d_balance = 0
let k = 0

* Keep the kickback copy in reset during the search, to save its switching,
* and read its division from the first two runs.
alter @vstrobe_k[pulse] = [ 0 0 125n 0.1n 0.1n 25n 50n ]
alter vdiff_k dc = 0.2

* bisect D, one decision per transient
while k < 12
  let d = (low + high)/2
  alter @vdiff[dc] = d
  tran 0.2n 160n
  let n = length(time)
  let before = time ge 124n
  let idx = floor(n - mean(before)*n + 0.5)
  let rel_copy = v(xp_k)[idx] - v(xn_k)[idx] - v(refp_k)[idx] + v(refn_k)[idx]
  if k eq 0
    let rel_first = rel_copy
    alter vdiff_k dc = 0.26
  end
  if k eq 1
    let rel_second = rel_copy
  end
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

* Hold the kickback copy's xp - xn 1 mV above its refp - refn before the
* strobe, and strobe it again with the fixture's own timing.
let slope = (rel_second - rel_first)/0.06
let d_balance = 0.2 + (0.001 - rel_first)/slope
alter vdiff_k dc = d_balance
let supply = v(vdd)[0]
set supply = $&supply
alter @vstrobe_k[pulse] = [ 0 $supply 125n 0.1n 0.1n 25n 50n ]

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

* kickback copy
let balance_in_mv = 1000*d_balance
let decided_high = v(cmp_k)[n-1] gt half
echo "balance_in_mv = $&balance_in_mv"
echo "decided_high = $&decided_high"

* Take each excursion against its value at 124.5 ns, just before the strobe
* rises, and keep its sign. The first window ends when the latch resolves,
* and the second runs on to 145 ns of the 25 ns strobe.
let start = floor(n - mean(time ge 124.5n)*n + 0.5)
let window_end = floor(n - mean(time ge 149n)*n + 0.5)
let strobed = (time gt 124.5n) & (time lt 149n)
let risen = strobed & (v(strobe_k) gt half)
let t_strobe = time[window_end - floor(mean(risen)*n + 0.5)]
let resolved = strobed & (abs(v(xcomparator_k.sl) - v(xcomparator_k.sr)) gt half)
let t_resolve = 145n
if mean(resolved) gt 0
  let t_resolve = time[window_end - floor(mean(resolved)*n + 0.5)]
  let resolve_ns = 1e9*(t_resolve - t_strobe)
  echo "resolve_ns = $&resolve_ns"
else
  echo "the kickback copy did not resolve"
end
let decision_window = (time ge 124.5n) & (time le t_resolve)
let strobe_window = (time ge 124.5n) & (time le 145n)
let trace1 = v(xp_k) - v(xn_k)
let trace2 = v(xp_k)
let trace3 = v(xn_k)
let trace4 = v(refp_k) - v(refn_k)
let trace5 = v(refp_k)
let trace6 = v(refn_k)
set decision_labels = ( kickback_mv kick_xp_mv kick_xn_mv kick_ref_mv kick_refp_mv kick_refn_mv )
set strobe_labels = ( kickback_strobe_mv kick_xp_strobe_mv kick_xn_strobe_mv kick_ref_strobe_mv kick_refp_strobe_mv kick_refn_strobe_mv )
set index = 1
while $index <= 6
  let trace = trace$index
  let excursion = 1000*(trace - trace[start])*decision_window
  let peak = vecmax(excursion)
  if -vecmin(excursion) gt peak
    let peak = vecmin(excursion)
  end
  if mean(resolved) gt 0
    set label = $decision_labels[$index]
    echo "$label = $&peak"
  end
  let excursion = 1000*(trace - trace[start])*strobe_window
  let peak = vecmax(excursion)
  if -vecmin(excursion) gt peak
    let peak = vecmin(excursion)
  end
  set label = $strobe_labels[$index]
  echo "$label = $&peak"
  let next = $index + 1
  set index = $&next
end
.endc

.end
