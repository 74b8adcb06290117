hunpeak replica gain across the step at its own input common mode and at stage 2's
.include ../spice/bias_ref.spice
.include ../spice/gain_stage.spice
.include ../spice/replica_stage.spice
.include ../spice/replica_input.spice
.include ../spice/cal_ladder.spice
.include ../spice/trim_dac.spice
.include ../spice/stage_wells.spice

.param code=16
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* supply the stages and the DAC
Vdd vdd 0 {vdd}

* bias from the reference
Xbias vdd 0 nbias pbias bias_ref

* set the code through the bit drivers
Vb4 b4drive 0 {vdd*bit4}
Vb3 b3drive 0 {vdd*bit3}
Vb2 b2drive 0 {vdd*bit2}
Vb1 b1drive 0 {vdd*bit1}
Vb0 b0drive 0 {vdd*bit0}
Vhalf halfdrive 0 0
Rb4 b4drive b4 1k
Rb3 b3drive b3 1k
Rb2 b2drive b2 1k
Rb1 b1drive b1 1k
Rb0 b0drive b0 1k
Rhalf halfdrive half 1k
Xdac vdd 0 pbias nbias b4 b3 b2 b1 b0 half vbleed trim_dac

* run the main chain for its common modes
Vcm cm 0 {vref}
Vinp inpdrive cm dc 0 ac 0.5
Vinn inndrive cm dc 0 ac -0.5
Rinp inpdrive inp 50
Rinn inndrive inn 50
Xstage1 vdd 0 inp inn midp midn nbias pbias vbleed sa1 sb1 gain_stage
Xstage2 vdd 0 midp midn outp outn nbias pbias vbleed sa2 sb2 gain_stage
Cloadp outp 0 110f
Cloadn outn 0 110f

* add the well junctions, which the stage leaves to its instance, as in hunpeak_core
Xwells1 midn midp sa1 sb1 vdd stage_wells
Xwells2 outn outp sa2 sb2 vdd stage_wells

* drive the ladder and the replica input as calibration does
* Zero is high for the first 50 ns and the step rises at 100 ns, one trial of the sequence.
Vref vref 0 {vref}
Vzero zero 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Vzerob zerob 0 pwl(0 0 50n 0 50.1n {vdd})
Vstep step 0 pwl(0 0 100n 0 100.1n {vdd})
Vstepb stepb 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Xladder vdd 0 vref step stepb tapp tapn refp refn vcm cal_ladder
Xinput vdd 0 zero zerob tapp tapn rinp rinn repp repn replica_input
Xreplica vdd 0 rinp rinn repp repn nbias pbias vbleed replica_stage
Crepp repp 0 70f
Crepn repn 0 70f

* step a second replica about stage 2's input common mode
Estage stagecm 0 value={(v(midp) + v(midn))/2}
Vstepp sinp stagecm 0
Vstepn sinn stagecm 0
Xreference vdd 0 sinp sinn refoutp refoutn nbias pbias vbleed replica_stage
Crefp refoutp 0 70f
Crefn refoutn 0 70f

.control

* step the replica in its own arrangement
tran 0.1n 126n 0 0.1n
let gate = v(rinp) - v(rinn)
let out = v(repp) - v(repn)
let gatecm = (v(rinp) + v(rinn))/2
let stage = (v(midp) + v(midn))/2
meas tran gate_low find gate at=99n
meas tran gate_high find gate at=124.5n
meas tran out_low find out at=99n
meas tran out_high find out at=124.5n
meas tran replica_input_cm_v find gatecm at=99n
meas tran stage2_input_cm_v find stage at=99n
let replica_gain_db = 20*log10((out_high - out_low)/(gate_high - gate_low))
let gate_step_mv = 1000*(gate_high - gate_low)
echo "gate_step_mv = $&gate_step_mv"
echo "replica_gain_db = $&replica_gain_db"
set owngain = "$&replica_gain_db"
let cm_offset_mv = 1000*(replica_input_cm_v - stage2_input_cm_v)
echo "cm_offset_mv = $&cm_offset_mv"
echo "replica: step in its own arrangement done"

* step the second replica by the same gate step about stage 2's CM, a quarter of it on each side
let quarter = (gate_high - gate_low)/4
set quartervalue = "$&quarter"
alter Vstepp = -$quartervalue
alter Vstepn = $quartervalue
op
let lowstage = v(refoutp) - v(refoutn)
set lowstagevalue = "$&lowstage"
alter Vstepp = $quartervalue
alter Vstepn = -$quartervalue
op
let highstage = v(refoutp) - v(refoutn)
let replica_gain_stagecm_db = 20*log10((highstage - $lowstagevalue)/(4*$quartervalue))
let cm_shift_db = $owngain - replica_gain_stagecm_db
echo "replica_gain_stagecm_db = $&replica_gain_stagecm_db"
echo "cm_shift_db = $&cm_shift_db"
echo "replica: step at the stage 2 common mode done"

* compare small-signal gains at stage 2's CM
alter Vstepp = 0
alter Vstepn = 0
alter @Vstepp[acmag] = 0.5
alter @Vstepn[acmag] = 0.5
alter @Vstepn[acphase] = 180
ac lin 1 1e8 1e8
let replica_ac_db = db(v(refoutp) - v(refoutn))
let stage2_db = db(v(outp) - v(outn)) - db(v(midp) - v(midn))
let replica_vs_stage2_db = replica_ac_db - stage2_db
echo "replica_ac_db = $&replica_ac_db"
echo "stage2_db = $&stage2_db"
echo "replica_vs_stage2_db = $&replica_vs_stage2_db"
.endc
.end
