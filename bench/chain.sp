hunpeak two drawn gain stages in cascade at the highest calibrated code
.include ../spice/bias_ref.spice
.include ../spice/trim_dac.spice
.include ../spice/stage_wells.spice

* code 26 with the half cell on, the top of the window that calibration reaches
.param code=26
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* supply
Vdd vdd 0 {vdd}

* bias the stages and the DAC from the reference
Xbias vdd 0 nbias pbias bias_ref
.nodeset v(nbias)=0.7 v(pbias)=1.0

* set the code through the bit drivers
Vb4 b4drive 0 {vdd*bit4}
Vb3 b3drive 0 {vdd*bit3}
Vb2 b2drive 0 {vdd*bit2}
Vb1 b1drive 0 {vdd*bit1}
Vb0 b0drive 0 {vdd*bit0}
Vhalf halfdrive 0 {vdd}
Rb4 b4drive b4 1k
Rb3 b3drive b3 1k
Rb2 b2drive b2 1k
Rb1 b1drive b1 1k
Rb0 b0drive b0 1k
Rhalf halfdrive half 1k
Xdac vdd 0 pbias nbias b4 b3 b2 b1 b0 half vbleed trim_dac

* drive the chain from a 50 ohm differential source at vref
Vcm cm 0 {vref}
Vinp inpdrive cm dc 0 ac 0.5
Vinn inndrive cm dc 0 ac -0.5
Rinp inpdrive inp 50
Rinn inndrive inn 50

* chain two stages into the output load
Xstage1 vdd 0 inp inn midp midn nbias pbias vbleed sa1 sb1 gain_stage
Xstage2 vdd 0 midp midn outp outn nbias pbias vbleed sa2 sb2 gain_stage
Cloadp outp 0 100f
Cloadn outn 0 100f

* add the well junctions, which the stage leaves to its instance
Xwells1 midn midp sa1 sb1 vdd stage_wells
Xwells2 outn outp sa2 sb2 vdd stage_wells

* add wiring between and after the stages, estimated as in hunpeak_core
Cwiremidp midp 0 8f
Cwiremidn midn 0 8f
Cwireoutp outp 0 10f
Cwireoutn outn 0 10f

.control
save v(nbias) v(vbleed) v(midp) v(midn) v(outp) v(outn) i(Vdd)

* check the operating point
op
echo "chain: operating point done"
let nbias_v = v(nbias)
let vbleed_v = v(vbleed)
let idd_ma = -1000*i(Vdd)
echo "nbias_v = $&nbias_v"
echo "vbleed_v = $&vbleed_v"
echo "idd_ma = $&idd_ma"

* A dead reference leaves nbias near 0 V; print no figure then, so the row fails.
if nbias_v < 0.4
  echo "chain: the bias reference did not start"
  quit 1
end

* sweep the small-signal response
ac dec 50 1e7 2e10
echo "chain: ac done"
let chain = db(v(outp) - v(outn))
meas ac gain_db find chain at=1e8
meas ac chain_max max chain
let corner3db = gain_db - 3
meas ac bw_hz when chain=corner3db fall=last
let bw_ghz = bw_hz/1e9
let peaking_db = chain_max - gain_db
echo "bw_ghz = $&bw_ghz"
echo "gain_db = $&gain_db"
echo "peaking_db = $&peaking_db"
.endc
.end
