* Plain StrongARM kickback on the sampling nodes

.include ../spice/cal_ladder.spice
.include ../spice/cds_sampler.spice
.include strongarm_plain.spice
.include kickback_fixture.inc

* defaults for a hand run
.param vdd=1.8 vref=0.9

* circuit under test
xcomparator_k vdd_k 0 strobe_k xp_k xn_k refp_k refn_k cmp_k cmpb_k strongarm_plain

* start every run with the latch cleared
.nodeset v(cmp_k)=0 v(cmpb_k)={vdd}

.control
save v(vdd_k) v(xp_k) v(xn_k) v(refp_k) v(refn_k) v(strobe_k) v(cmp_k) v(xcomparator_k.sl) v(xcomparator_k.sr)

* search bounds on D, in volts
* The upper bound is wide, because the kick on xp moves the trip by more than 100 mV.
let bound_low = 0.05
let bound_high = 0.65
let low = bound_low
let high = bound_high
let rel_low = 0
let rel_high = 0
let rel_first = 0
let rel_second = 0
let d_balance = 0
let k = 0

* bisect D, one decision per transient
while k < 14
  let d = (low + high)/2
  alter vdiff_k dc = d
  tran 0.2n 160n
  let n = length(time)
  let idx = floor(n - mean(time ge 124n)*n + 0.5)
  let rel = v(xp_k)[idx] - v(xn_k)[idx] - v(refp_k)[idx] + v(refn_k)[idx]
  let half = v(vdd_k)[0]/2
  let decided = v(cmp_k)[n-1]
  let d_mv = 1000*d
  let rel_mv = 1000*rel
  if decided gt half
    let high = d
    let rel_high = rel
    echo "decision $&k: D $&d_mv mV, A-B offset $&rel_mv mV, cmp high"
  else
    let low = d
    let rel_low = rel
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
else
  echo "search stopped at a bound, low $&low V, high $&high V"
end

* Hold xp - xn 1 mV above refp - refn before the strobe, the input that the
* comparator takes near the end of a search. Two runs give the division.
alter vdiff_k dc = 0.2
tran 0.2n 124.5n
let n = length(time)
let idx = floor(n - mean(time ge 124n)*n + 0.5)
let rel_first = v(xp_k)[idx] - v(xn_k)[idx] - v(refp_k)[idx] + v(refn_k)[idx]
alter vdiff_k dc = 0.26
tran 0.2n 124.5n
let n = length(time)
let idx = floor(n - mean(time ge 124n)*n + 0.5)
let rel_second = v(xp_k)[idx] - v(xn_k)[idx] - v(refp_k)[idx] + v(refn_k)[idx]
let slope = (rel_second - rel_first)/0.06
let d_balance = 0.2 + (0.001 - rel_first)/slope
alter vdiff_k dc = d_balance
tran 0.02n 160n
let n = length(time)
let half = v(vdd_k)[0]/2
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
