* bias_ref start-up over supply ramps
.include ../spice/bias_ref.spice

.param ramp=1u

* supply ramp after 0.2 us at 0 V
* vdd_hold is raised to the supply for the expected current and is 0 V in the ramps.
vdd vdd ramp_base pwl(0 0 0.2u 0 {0.2e-6 + ramp} {vdd})
vdd_hold ramp_base 0 0
vdd_steady vdd_steady 0 {vdd}
rsteady vdd_steady 0 1meg
xdut vdd 0 nbias pbias bias_ref

* Gate loads of every mirror in the other blocks, as placeholders
cnbias nbias 0 30p
cpbias pbias 0 5p

* Copy the nbias diode current with a 4/1 device at the same VDS
esense sense_drive 0 nbias 0 1
vsense sense_drive sense 0
xsense sense nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.nodeset v(nbias)=0.7 v(pbias)=0.7

.control
save v(vdd) i(vsense) v(vdd_steady)

* expected current of the same instance, with its supply held at the final value
op
let supply = v(vdd_steady)
set supply = $&supply
alter vdd_hold dc = $supply
op
let supply_mark = 0.9 * v(vdd)
let target = 0.9 * i(vsense)
let i_expected_ua = i(vsense) * 1e6
set supply_mark = $&supply_mark
set target = $&target
echo "i_expected_ua = $&i_expected_ua"
alter vdd_hold dc = 0
if i_expected_ua < 4
  echo "expected current below 4 uA, start times not measured"
  quit
end

* one transient for each ramp
set labels = ( start_1us start_10us start_100us start_1ms start_10ms )
set durations = ( 1e-6 1e-5 1e-4 1e-3 1e-2 )
set index = 1
while $index <= 5
  set label = $labels[$index]
  set ramp = $durations[$index]
  echo "running the $label ramp"
  alterparam ramp = $ramp
  reset
  let stop = 0.2e-6 + $ramp + 5e-6
  let step = stop / 5000
  set stop = $&stop
  set step = $&step
  tran $step $stop

  * Preset the results, because a failed measure would keep an older value.
  let t_supply = -1
  let t_start = -1
  meas tran t_supply when v(vdd)=$supply_mark rise=1
  meas tran t_start when i(vsense)=$target rise=last
  if t_start > 0
    let start = (t_start - t_supply) * 1e6
    if start < 0
      let start = 0
    end
    echo "$label = $&start"
  else
    echo "$label not measured: the reference current never reached 90 %"
  end
  let final_ua = i(vsense)[length(time) - 1] * 1e6
  echo "final current after the $label ramp: $&final_ua uA"
  let next = $index + 1
  set index = $&next
end
.endc

.end
