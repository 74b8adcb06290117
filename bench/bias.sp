* bias_ref start-up and loop stability
.include ../spice/bias_ref.spice

* 1 us supply ramp after 0.2 us at 0 V
* vdd_hold is raised to the supply for the expected current and is 0 V in the ramp.
vdd vdd ramp_base pwl(0 0 0.2u 0 1.2u {vdd})
vdd_hold ramp_base 0 0
xdut vdd 0 nbias pbias bias_ref

* Gate loads of every mirror in the other blocks, as placeholders
cnbias nbias 0 30p
cpbias pbias 0 5p

* Copy the nbias diode current with a 4/1 device at the same VDS
esense sense_drive 0 nbias 0 1
vsense sense_drive sense 0
xsense sense nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Copy with its loop opened at the PMOS mirror gate. lbreak closes it at DC
* and cinject drives it at AC.
vdd_loop vdd_loop 0 {vdd}
xloop vdd_loop 0 nbias_loop pbias_loop diode_loop mirror_loop bias_ref_core
cnbias_loop nbias_loop 0 30p
cpbias_loop pbias_loop 0 5p
lbreak diode_loop mirror_loop 1g
cinject inject mirror_loop 1
vinject inject 0 dc 0 ac 1

* Load the diode with a copy of the mirror gate (16/4) that the break takes
* away. Its drain sits near the 0.74 V of the core node.
xgate_copy copy_drain diode_loop vdd_loop vdd_loop sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
vcopy_drain copy_drain 0 0.74
.nodeset v(nbias)=0.7 v(pbias)=0.7 v(nbias_loop)=0.7 v(pbias_loop)=0.7 v(diode_loop)=0.5

.control
save v(vdd) v(nbias) i(vdd) i(vsense) v(xdut.xcore.kick) v(vdd_loop) v(diode_loop) v(mirror_loop)

* expected current of the same instance, with its supply held at the final value
op
let supply = v(vdd_loop)
set supply = $&supply
alter vdd_hold dc = $supply
op
let supply_mark = 0.9 * v(vdd)
let target = 0.9 * i(vsense)
let i_expected_ua = i(vsense) * 1e6
set supply_mark = $&supply_mark
set target = $&target
set plausible = 0
if i_expected_ua > 4
  if i_expected_ua < 25
    set plausible = 1
  end
end
echo "i_expected_ua = $&i_expected_ua"
alter vdd_hold dc = 0

* loop gain at the PMOS mirror gate
ac dec 20 1 10g
let loop_gain = v(diode_loop) / v(mirror_loop)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let loop_gain_dc = loop_mag[0]
let loop_gain_peak = vecmax(loop_mag)
echo "loop_gain_dc = $&loop_gain_dc"
echo "loop_gain_peak = $&loop_gain_peak"
* The loop is positive feedback, so the margin is the phase distance from 0
* degrees where the gain crosses unity.
if loop_gain_peak < 1
  let pm_deg = 180
else
  meas ac f_unity when loop_mag=1 fall=1
  meas ac phase_unity find loop_phase at=$&f_unity
  let pm_deg = abs(phase_unity)
end
echo "pm_deg = $&pm_deg"

* power-up transient
tran 2n 6u
let i_ref_ua = i(vsense)[length(time) - 1] * 1e6
let idd_ua = -i(vdd)[length(time) - 1] * 1e6
let kick_mv = v(xdut.xcore.kick)[length(time) - 1] * 1e3
echo "i_ref_ua = $&i_ref_ua"
echo "idd_ua = $&idd_ua"
echo "kick_mv = $&kick_mv"

* Skip the start time when the expected current is implausible, because a
* dead reference would otherwise be judged against a target near zero.
if $plausible = 1
  meas tran t_supply when v(vdd)=$supply_mark rise=1
  meas tran t_start when i(vsense)=$target rise=last
  let start_us = (t_start - t_supply) * 1e6
  if start_us < 0
    let start_us = 0
  end
  echo "start_us = $&start_us"
else
  echo "expected current outside 4 to 25 uA, start time not measured"
end
.endc

.end
