* bias_ref loop gain and phase
.include ../spice/bias_ref.spice

* Open the loop at the PMOS mirror gate, as the bias testbench does. lbreak
* closes it at DC and cinject drives it at AC.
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
.nodeset v(nbias_loop)=0.7 v(pbias_loop)=0.7 v(diode_loop)=0.5

.control
save v(diode_loop) v(mirror_loop)

* loop gain, 20 points a decade
ac dec 20 1 10g
let loop_gain = v(diode_loop) / v(mirror_loop)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let points = length(frequency)
let loop_gain_dc = loop_mag[0]
let loop_gain_peak = vecmax(loop_mag)
echo "loop_gain_dc = $&loop_gain_dc"
echo "loop_gain_peak = $&loop_gain_peak"

* print one line a decade
let k = 0
while k < points
  let f = real(frequency[k])
  let g = loop_mag[k]
  let p = loop_phase[k]
  echo "loop gain at $&f Hz: $&g, phase $&p deg"
  let k = k + 20
end

* frequency and phase of the peak
let k = 0
let f_peak = real(frequency[0])
let phase_peak = loop_phase[0]
while k < points
  if loop_mag[k] eq loop_gain_peak
    let f_peak = real(frequency[k])
    let phase_peak = loop_phase[k]
  end
  let k = k + 1
end
echo "f_peak_hz = $&f_peak"
echo "phase_peak_deg = $&phase_peak"

* Find every crossing of unity by interpolation on log frequency. The loop
* is positive feedback, so each margin is the phase distance from 0 degrees
* (modulo 360). The last crossing is reported as the unity-gain frequency.
let crossings = 0
let f_unity = 0
let pm = 180
let k = 1
while k < points
  let before = loop_mag[k-1] - 1
  let after = loop_mag[k] - 1
  if before*after le 0
    if before ne after
      let share = before/(before - after)
      let f_low = real(frequency[k-1])
      let f_high = real(frequency[k])
      let f_cross = f_low*(f_high/f_low)^share
      let phase_cross = loop_phase[k-1] + share*(loop_phase[k] - loop_phase[k-1])
      let wrapped = phase_cross - 360*floor(phase_cross/360 + 0.5)
      let margin = abs(wrapped)
      let crossings = crossings + 1
      let f_unity = f_cross
      let pm = margin
      echo "unity crossing $&crossings at $&f_cross Hz, phase $&phase_cross deg, margin $&margin deg"
    end
  end
  let k = k + 1
end
echo "crossings = $&crossings"
if crossings gt 0
  echo "f_unity_hz = $&f_unity"
  echo "pm_deg = $&pm"
else
  echo "the loop gain stays below unity, peak $&loop_gain_peak at $&f_peak Hz"
end
.endc

.end
