hunpeak replica gain across the step against its input common mode
.include ../spice/bias_ref.spice
.include ../spice/gain_stage.spice
.include ../spice/replica_stage.spice
.include ../spice/trim_dac.spice
.include ../spice/stage_wells.spice

.param code=16
.param replica_vcm=0.875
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

* step the replica input about a settable common mode
Vrcm rcm 0 {replica_vcm}
Vstepp rinpdrive rcm 0
Vstepn rinndrive rcm 0
Rrinp rinpdrive rinp 1k
Rrinn rinndrive rinn 1k
Xreplica vdd 0 rinp rinn repp repn nbias pbias vbleed replica_stage
Crepp repp 0 70f
Crepn repn 0 70f

.control

* take the stage 2 input common mode
op
let vcmnow = v(rcm)
set vcmvalue = "$&vcmnow"
let stagecm = (v(midp) + v(midn))/2
set stagecmvalue = "$&stagecm"
echo "stage2_input_cm_v = $&stagecm"

* step the replica at vcm
alter Vstepp = -0.025
alter Vstepn = 0.025
op
let lowvcm = v(repp) - v(repn)
set lowvcmvalue = "$&lowvcm"
alter Vstepp = 0.025
alter Vstepn = -0.025
op
let highvcm = v(repp) - v(repn)
let replica_cm_v = (v(repp) + v(repn))/2
let gainvcm = (highvcm - $lowvcmvalue)/0.1
set gainvcmvalue = "$&gainvcm"
echo "replica_cm_v = $&replica_cm_v"
echo "replica: step at vcm done"

* step the replica at the stage 2 input common mode
alter Vrcm = $stagecmvalue
alter Vstepp = -0.025
alter Vstepn = 0.025
op
let lowstage = v(repp) - v(repn)
set lowstagevalue = "$&lowstage"
alter Vstepp = 0.025
alter Vstepn = -0.025
op
let highstage = v(repp) - v(repn)
let gainstage = (highstage - $lowstagevalue)/0.1
let replica_gain_db = 20*log10($gainvcmvalue)
let replica_gain_stagecm_db = 20*log10(gainstage)
let cm_shift_db = replica_gain_stagecm_db - replica_gain_db
echo "replica_gain_db = $&replica_gain_db"
echo "replica_gain_stagecm_db = $&replica_gain_stagecm_db"
echo "cm_shift_db = $&cm_shift_db"
echo "replica: step at the stage 2 common mode done"

* compare small-signal gains at vcm
alter Vrcm = $vcmvalue
alter Vstepp = 0
alter Vstepn = 0
alter @Vstepp[acmag] = 0.5
alter @Vstepn[acmag] = 0.5
alter @Vstepn[acphase] = 180
ac lin 1 1e8 1e8
let replica = db(v(repp) - v(repn))
let second = db(v(outp) - v(outn)) - db(v(midp) - v(midn))
let replica_ac_db = replica
let stage2_db = second
let replica_vs_stage2_db = replica_ac_db - stage2_db
echo "replica_ac_db = $&replica_ac_db"
echo "stage2_db = $&stage2_db"
echo "replica_vs_stage2_db = $&replica_vs_stage2_db"
.endc
.end
