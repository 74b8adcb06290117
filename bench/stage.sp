hunpeak two-stage chain at a frozen trim code
.include ../spice/bias_ref.spice
.include ../spice/gain_stage.spice
.include ../spice/replica_stage.spice
.include ../spice/trim_dac.spice
.include ../spice/stage_wells.spice

.param code=16
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* supply the DAC, and each stage and the replica on its own, so their currents can be read
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddrep vddrep 0 {vdd}

* bias from the reference
* Its own supply keeps its current out of idd_ma.
Vbias vddbias 0 {vdd}
Xbias vddbias 0 nbias pbias bias_ref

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

* drive the chain from a 50 ohm source at vref
Vcm cm 0 {vref}
Vinp inpdrive cm dc 0 ac 0.5
Vinn inndrive cm dc 0 ac -0.5
Rinp inpdrive inp 50
Rinn inndrive inn 50

* chain two stages into the output load
Xstage1 vdd1 0 inp inn midp midn nbias pbias vbleed sa1 sb1 gain_stage
Xstage2 vdd2 0 midp midn outp outn nbias pbias vbleed sa2 sb2 gain_stage
Cloadp outp 0 100f
Cloadn outn 0 100f
* add output wiring, estimated
Cwirep outp 0 10f
Cwiren outn 0 10f

* add the well junctions, which the stage leaves to its instance, as in hunpeak_core
Xwells1 midn midp sa1 sb1 vdd1 stage_wells
Xwells2 outn outp sa2 sb2 vdd2 stage_wells

* copy each load at its own bias, so that its threshold can be read
* The extracted stage keeps no device names. Drain and gate sit at vdd as in the stage at DC,
* and each source is set to its output once the operating point is known.
Vddcopy vddcopy 0 {vdd}
Vcopy1a copy1a 0 {vref}
Vcopy1b copy1b 0 {vref}
Vcopy2a copy2a 0 {vref}
Vcopy2b copy2b 0 {vref}
Xcopy1a vddcopy vddcopy copy1a copy1a sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 nf=4 ad=4.93 as=4.93 pd=36.32 ps=36.32
Xcopy1b vddcopy vddcopy copy1b copy1b sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 nf=4 ad=4.93 as=4.93 pd=36.32 ps=36.32
Xcopy2a vddcopy vddcopy copy2a copy2a sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 nf=4 ad=4.93 as=4.93 pd=36.32 ps=36.32
Xcopy2b vddcopy vddcopy copy2b copy2b sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 nf=4 ad=4.93 as=4.93 pd=36.32 ps=36.32

* close the replica on itself, as its auto-zero holds it
* Each gate takes the opposite output, so the gates sit at the replica's own output CM.
Rrinp repn rinp 1k
Rrinn repp rinn 1k
Xreplica vddrep 0 rinp rinn repp repn nbias pbias vbleed replica_stage
Crepp repp 0 70f
Crepn repn 0 70f

.control
* check the operating point
op
echo "stage: operating point done"

* set each load copy to its load's output, then read the operating point again
let output1a = v(midn)
let output1b = v(midp)
let output2a = v(outn)
let output2b = v(outp)
set output1a = "$&output1a"
set output1b = "$&output1b"
set output2a = "$&output2a"
set output2b = "$&output2b"
alter Vcopy1a dc = $output1a
alter Vcopy1b dc = $output1b
alter Vcopy2a dc = $output2a
alter Vcopy2b dc = $output2b
op
let tailstage = (v(sa2) + v(sb2) - abs(v(sa2) - v(sb2)))/2
let tailreplica = (v(xreplica.sa) + v(xreplica.sb) - abs(v(xreplica.sa) - v(xreplica.sb)))/2
let tail_vds_mv = 500*(tailstage + tailreplica - abs(tailstage - tailreplica))
let cm1 = (v(midp) + v(midn))/2
let cm2 = (v(outp) + v(outn))/2
let out_cm_v = (cm1 + cm2 - abs(cm1 - cm2))/2
let vov1a = v(vdd) - v(midn) - @m.xcopy1a.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov1b = v(vdd) - v(midp) - @m.xcopy1b.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov2a = v(vdd) - v(outn) - @m.xcopy2a.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov2b = v(vdd) - v(outp) - @m.xcopy2b.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov1 = (vov1a + vov1b - abs(vov1a - vov1b))/2
let vov2 = (vov2a + vov2b - abs(vov2a - vov2b))/2
let load_vov_mv = 500*(vov1 + vov2 - abs(vov1 - vov2))
let stage1_ma = -1000*i(Vdd1)
let stage2_ma = -1000*i(Vdd2)
let replica_ma = -1000*i(Vddrep)
let dac_ma = -1000*i(Vdd)
let idd_ma = dac_ma + stage1_ma + stage2_ma + replica_ma
let replica_cm_v = (v(repp) + v(repn))/2
let vbleed_v = v(vbleed)

echo "tail_vds_mv = $&tail_vds_mv"
echo "out_cm_v = $&out_cm_v"
echo "load_vov_mv = $&load_vov_mv"
echo "idd_ma = $&idd_ma"
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "replica_ma = $&replica_ma"
echo "dac_ma = $&dac_ma"
echo "replica_cm_v = $&replica_cm_v"
echo "vbleed_v = $&vbleed_v"

* sweep the small-signal response
ac dec 50 1e7 2e10
echo "stage: ac done"
let chain = db(v(outp) - v(outn))
let first = db(v(midp) - v(midn))
let second = chain - first
meas ac gain_db find chain at=1e8
meas ac stage1_db find first at=1e8
meas ac stage2_db find second at=1e8
meas ac chain_max max chain
let corner3db = gain_db - 3
meas ac bw_hz when chain=corner3db fall=last
let bw_ghz = bw_hz/1e9
let inputcap = imag(-i(Vinp)/v(inp))/(2*pi*frequency)
meas ac input_cap_f find inputcap at=5e8
let input_cap_ff = 1e15*input_cap_f
let peaking_db = chain_max - gain_db

echo "gain_db = $&gain_db"
echo "stage1_db = $&stage1_db"
echo "stage2_db = $&stage2_db"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "input_cap_ff = $&input_cap_ff"
.endc
.end
