* hunpeak replica stage

.subckt replica_stage vdd vss inp inn outp outn nbias pbias vbleed

* amplify the input
* pair: 4 fingers of the 5 um gain-stage pair unit
Xpaira outn inp sa sa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
Xpairb outp inn sb sb sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* isolate the pair wells
* Each side of the pair sits in p-well of its own, tied to its source, so the pair has no
* body effect and the replica's tails keep 150 mV at slow_cold. Same junction model as the loads, about 23 fF at zero bias, one well of about 35 um2.
Xpwella sa vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=62
Xpwellb sb vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=62

* degenerate the pair
* triode: eight gain-stage units, four times the gain-stage value
Xdegm1 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm2 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm3 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm4 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm5 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm6 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm7 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm8 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48

* bias the triode gates from the source nodes
* diodes: one gain-stage diode unit a side
Xdegsrc1 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc2 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegdia1 degate degate sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdegdib1 degate degate sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink the tails
* tail: 15 units of nbias a side, 60 um2 for the load-current match, one of them for the diode
* Each unit is its own 4/1 instance, as the drawn gain stage's tail fingers extract. The kit's
* corner shifts scale with an instance's width and finger count, and one 56/1 instance with
* nf=14 carried 2 to 3 % more current at slow_cold than the same fingers apart.
Xtaila1 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila2 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila3 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila4 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila5 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila6 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila7 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila8 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila9 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila10 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila11 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila12 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila13 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila14 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtaila15 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb1 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb2 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb3 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb4 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb5 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb6 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb7 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb8 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb9 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb10 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb11 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb12 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb13 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb14 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailb15 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load each side
* load: one 4.25/0.5 finger of the gain-stage load
Xloada vdd gatea outn outn sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
Xloadb vdd gateb outp outp sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08

* isolate the load wells
* Area is set near zero and the perimeter raised to give the estimated 15 fF (31 um2, 22.5 um) at 0.8 V reverse bias.
* At true area the kit card puts the junction behind about 1e-11 ohm, which stops every transient.
Xwella outn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=51.5
Xwellb outp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=51.5

* bias the load gates
* gate: one triode unit of 1.6/0.5, about 5.7 kOhm (tt), where a quarter of the gain stage's five
* would be one and a quarter; the step is read after the gate has settled
Xgatea1 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb1 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* bleed both sides
* bleed: one 22/1 unit of the gain stage's, with its 1.65 kOhm degeneration
Xbleeda1 outn vbleed bleeda1 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourcea1 vdd bleeda1 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xbleedb1 outp vbleed bleedb1 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourceb1 vdd bleedb1 vss sky130_fd_pr__res_high_po_0p69 l=2.2

* add wire estimates
Cwireoutp outp vss 2f
Cwireoutn outn vss 2f
Cwiresa sa vss 1f
Cwiresb sb vss 1f

.ends replica_stage
