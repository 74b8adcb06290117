hunpeak trim DAC sweep over every code
.include ../spice/bias_ref.spice
.include ../spice/gain_stage.spice
.include ../spice/replica_stage.spice
.include ../spice/trim_dac.spice
.include ../spice/stage_wells.spice

* supply the stages and the DAC
Vdd vdd 0 {vdd}

* bias from the reference
Xbias vdd 0 nbias pbias bias_ref

* drive the bits, set by the loop below
* The ramp on b4 is used by the settling run only, and the loop sets the DC levels.
Vb4 b4drive 0 dc 0 pwl(0 0 5n 0 5.1n {vdd} 55n {vdd} 55.1n 0)
Vb3 b3drive 0 0
Vb2 b2drive 0 0
Vb1 b1drive 0 0
Vb0 b0drive 0 0
Vhalf halfdrive 0 0
Rb4 b4drive b4 1k
Rb3 b3drive b3 1k
Rb2 b2drive b2 1k
Rb1 b1drive b1 1k
Rb0 b0drive b0 1k
Rhalf halfdrive half 1k
Xdac vdd 0 pbias nbias b4 b3 b2 b1 b0 half vbleed trim_dac

* drive stage 1 from a 50 ohm source at vref
Vcm cm 0 {vref}
Vinp inpdrive cm dc 0 ac 0.5
Vinn inndrive cm dc 0 ac -0.5
Rinp inpdrive inp 50
Rinn inndrive inn 50

* load stage 1 with stage 2 and its output load
Xstage1 vdd 0 inp inn midp midn nbias pbias vbleed sa1 sb1 gain_stage
Xstage2 vdd 0 midp midn outp outn nbias pbias vbleed sa2 sb2 gain_stage
Cloadp outp 0 110f
Cloadn outn 0 110f

* add the well junctions, which the stage leaves to its instance, as in hunpeak_core
Xwells1 midn midp sa1 sb1 vdd stage_wells
Xwells2 outn outp sa2 sb2 vdd stage_wells

* keep the replica on vbleed, closed on itself as its auto-zero holds it
* Each gate takes the opposite output, so the gates sit at the replica's own output CM.
Rrinp repn rinp 1k
Rrinn repp rinn 1k
Xreplica vdd 0 rinp rinn repp repn nbias pbias vbleed replica_stage
Crepp repp 0 70f
Crepn repn 0 70f

.control

* read the supply for the bit levels
op
let supplynow = v(vdd)
set supplyvalue = "$&supplynow"
setplot const
let supply = $supplyvalue
let gains = vector(32)
let currents = vector(32)
let code = 0

* measure stage 1 at every code
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter Vb4 = supply*bit4
  alter Vb3 = supply*bit3
  alter Vb2 = supply*bit2
  alter Vb1 = supply*bit1
  alter Vb0 = supply*bit0
  ac lin 1 1e8 1e8
  let reference = @m.xdac.xrefa.msky130_fd_pr__pfet_01v8[id] + @m.xdac.xrefb.msky130_fd_pr__pfet_01v8[id] + @m.xdac.xrefc.msky130_fd_pr__pfet_01v8[id]
  set referencevalue = "$&reference"
  let stage = db(v(midp) - v(midn))
  set value = "$&stage"
  set index = "$&code"
  echo "gain_c$index = $value"
  setplot const
  let gains[code] = $value
  let currents[code] = $referencevalue
  let code = code + 1
end
echo "dac: 32 codes done"

* judge the sweep
let steps = gains[1,31] - gains[0,30]
let min_step_db = vecmin(steps)
let max_step_db = vecmax(steps)
let monotonic = min_step_db gt 0
let span_low_pct = 100*(10^((gains[0] - gains[16])/20) - 1)
let span_high_pct = 100*(10^((gains[31] - gains[16])/20) - 1)
echo "monotonic = $&monotonic"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "min_step_db = $&min_step_db"
echo "max_step_db = $&max_step_db"
let dac_lsb_ua = 1e6*(currents[31] - currents[0])/31
let dac_offset_ua = 1e6*currents[0]
echo "dac_lsb_ua = $&dac_lsb_ua"
echo "dac_offset_ua = $&dac_offset_ua"

* weigh the half cell at code 0
alter Vb4 = 0
alter Vb3 = 0
alter Vb2 = 0
alter Vb1 = 0
alter Vb0 = 0
alter Vhalf = supply
op
let halfon = @m.xdac.xrefa.msky130_fd_pr__pfet_01v8[id] + @m.xdac.xrefb.msky130_fd_pr__pfet_01v8[id] + @m.xdac.xrefc.msky130_fd_pr__pfet_01v8[id]
let half_lsb = 1e6*(halfon - const.currents[0])/const.dac_lsb_ua
echo "half_lsb = $&half_lsb"
alter Vhalf = 0

* step the code from 0 to 16 and back
tran 20p 105n
echo "dac: settling run done"
let vlow = v(vbleed)[0]
meas tran vhigh find v(vbleed) at=54.9n
meas tran vback find v(vbleed) at=104.9n
let tolerance = 0.1*abs(vlow - vhigh)/16
let upwindow = (time gt 5.05n)*(time lt 55n)
let downwindow = (time gt 55.05n)
let uperror = abs(v(vbleed) - vhigh)*upwindow
let downerror = abs(v(vbleed) - vback)*downwindow
meas tran upcross when uperror=tolerance fall=last
meas tran downcross when downerror=tolerance fall=last
let settle_up_ns = 1e9*(upcross - 5.05n)
let settle_down_ns = 1e9*(downcross - 55.05n)
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
.endc
.end
