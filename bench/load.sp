hunpeak active-inductor load impedance at one output
.include ../spice/bias_ref.spice
.include ../spice/gain_stage.spice
.include ../spice/trim_dac.spice
.include ../spice/stage_wells.spice

.param code=16
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* supply the DAC and stage 2, and stage 1 on its own, so its current can be read
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}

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

* hold the inputs at vref through 50 ohm
Vcm cm 0 {vref}
Rinp cm inp 50
Rinn cm inn 50

* load stage 1 with stage 2 as in the chain
Xstage1 vdd1 0 inp inn midp midn nbias pbias vbleed sa1 sb1 gain_stage
Xstage2 vdd 0 midp midn outp outn nbias pbias vbleed sa2 sb2 gain_stage
Cloadp outp 0 110f
Cloadn outn 0 110f

* add the well junctions, which the stage leaves to its instance, as in hunpeak_core
Xwells1 midn midp sa1 sb1 vdd1 stage_wells
Xwells2 outn outp sa2 sb2 vdd stage_wells

* copy one load of gain_stage as a fixture, so that its own Zin can be probed
* The devices repeat xloada and xgatea1 to xgatea5 of spice/gain_stage.spice, with the
* well junction that the level above gives the load. copy_vgs_mv below checks that the
* copy still matches the block. The load and the bleeds are written finger by finger,
* as the drawn stage extracts, because the kit's corner shifts scale with an instance's
* finger count.
.subckt load_copy vdd vss out
Xload1 vdd gate out out sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
Xload2 vdd gate out out sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
Xload3 vdd gate out out sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
Xload4 vdd gate out out sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
Xwell out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=53
Xgate1 gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgate2 gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgate3 gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgate4 gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgate5 gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends load_copy

* copy one side's bleed, so that the stage 1 load current follows from the stage's supply current
* The devices repeat xbleedb1 to xbleedb4 and xsourceb1 to xsourceb4 of spice/gain_stage.spice.
.subckt bleed_copy vdd vss out vbleed
Xbleed11 out vbleed source1 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed12 out vbleed source1 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed13 out vbleed source1 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed14 out vbleed source1 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed21 out vbleed source2 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed22 out vbleed source2 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed23 out vbleed source2 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed24 out vbleed source2 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed31 out vbleed source3 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed32 out vbleed source3 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed33 out vbleed source3 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed34 out vbleed source3 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed41 out vbleed source4 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed42 out vbleed source4 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed43 out vbleed source4 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbleed44 out vbleed source4 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xsource1 vdd source1 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xsource2 vdd source2 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xsource3 vdd source3 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xsource4 vdd source4 vss sky130_fd_pr__res_high_po_0p69 l=2.2
.ends bleed_copy

* copy one source and diode of the triode gate bias, whose current leaves the stage's supply
* through sa and sb and not through the loads; its diode's source is set to sa1 once known
Vdegcopy degsource 0 0.25
Xdegsrccopy degcopy pbias vddcopy vddcopy sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegdicopy degcopy degcopy degsource 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold the bleed copy's drain at the stage 1 output, set once that is known
Vddcopy vddcopy 0 {vdd}
Vbleeddrain bleeddrain 0 {vref}
Xbleedcopy vddcopy 0 bleeddrain vbleed bleed_copy

* probe the copy at the stage 1 load current
Xprobe vdd 0 probe load_copy
Iprobe probe 0 dc 300u ac 1 180

.control

* take the stage 1 load current as half the stage's current less one side's bleed and triode gate bias
op
let outputb = v(midp)
set outputb = "$&outputb"
alter Vbleeddrain dc = $outputb
let sourceb = v(sb1)
set sourceb = "$&sourceb"
alter Vdegcopy dc = $sourceb
op
let loadcurrent = -i(Vdd1)/2 - i(Vbleeddrain) - 4*i(Vdegcopy)
set loadvalue = "$&loadcurrent"
let load_current_ua = 1e6*loadcurrent
echo "load_current_ua = $&load_current_ua"

* bias the probe load at that current
alter Iprobe dc = $loadvalue
op
let copy_vgs_mv = 1000 * abs((v(vdd) - v(probe)) - (v(vdd1) - v(midp)))
echo "copy_vgs_mv = $&copy_vgs_mv"

* evaluate the gyrator of the copy at 500 MHz
let gm = @m.xprobe.xload1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xprobe.xload2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xprobe.xload3.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xprobe.xload4.msky130_fd_pr__nfet_01v8_lvt[gm]
let cgs = abs(@m.xprobe.xload1.msky130_fd_pr__nfet_01v8_lvt[cgs]) + abs(@m.xprobe.xload2.msky130_fd_pr__nfet_01v8_lvt[cgs]) + abs(@m.xprobe.xload3.msky130_fd_pr__nfet_01v8_lvt[cgs]) + abs(@m.xprobe.xload4.msky130_fd_pr__nfet_01v8_lvt[cgs])
let gds1 = @m.xprobe.xgate1.msky130_fd_pr__pfet_01v8[gds]
let gds2 = @m.xprobe.xgate2.msky130_fd_pr__pfet_01v8[gds]
let gds3 = @m.xprobe.xgate3.msky130_fd_pr__pfet_01v8[gds]
let gds4 = @m.xprobe.xgate4.msky130_fd_pr__pfet_01v8[gds]
let gds5 = @m.xprobe.xgate5.msky130_fd_pr__pfet_01v8[gds]
let gate_r_ohm = 1/(gds1 + gds2 + gds3 + gds4 + gds5)
let load_cgs_ff = 1e15*cgs
let omega = 2*pi*5e8
let zload = (1 + j(omega*gate_r_ohm*cgs))/(gm + j(omega*cgs))
let load_l_nh = 1e9*imag(zload)/omega
let load_q = imag(zload)/real(zload)
echo "gate_r_ohm = $&gate_r_ohm"
echo "load_cgs_ff = $&load_cgs_ff"
echo "load_l_nh = $&load_l_nh"
echo "load_q = $&load_q"

* sweep the probe impedance
ac dec 50 1e7 2e10
echo "load: ac done"
let zin = v(probe)
write load.raw zin
.endc
.end
