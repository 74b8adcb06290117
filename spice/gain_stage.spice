* hunpeak gain stage

.subckt gain_stage vdd vss inp inn outp outn nbias pbias vbleed sa sb

* amplify the input
* pair: 16 fingers of 5 um keep Vgs near 0.66 V at 0.56 mA (tt)
Xpaira outn inp sa sa sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
Xpairb outp inn sb sb sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

* Each pair side sits in two p-wells of its own inside the deep n-well at vdd, tied to
* the side's source, so the pair has no body effect and the tails keep their headroom.
* Their junctions hang on the ports sa and sb, where the level above places them.

* degenerate the pair
* triode: 32 lvt units of 2.45/0.5 across sa and sb
Xdegm1 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm2 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm3 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm4 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm5 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm6 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm7 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm8 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm9 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm10 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm11 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm12 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm13 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm14 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm15 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm16 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm17 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm18 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm19 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm20 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm21 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm22 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm23 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm24 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm25 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm26 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm27 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm28 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm29 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm30 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm31 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
Xdegm32 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.5 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48

* bias the triode gates from the source nodes
* diodes: four 2/0.5 units a side at 10 uA each, a quarter of the load's current density
* The diodes are standard-threshold devices under lvt triode units. The threshold step adds a
* nearly fixed part to the triode overdrive, which gives the degeneration the temperature
* coefficient that the pair's 1/gm lacks. lvt diodes left the gain 1.4 dB higher at 85 C than
* at -40 C, and the lower density flattens what the load's density left (design notes).
Xdegsrc1 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc2 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc3 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc4 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc5 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc6 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc7 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc8 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegdia1 degate degate sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdegdia2 degate degate sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdegdia3 degate degate sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdegdia4 degate degate sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdegdib1 degate degate sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdegdib2 degate degate sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdegdib3 degate degate sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdegdib4 degate degate sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink the tails
* tail: 60 units of nbias, 240 um2 for the load-current match
* Four of the units carry the diodes' 40 uA, so the pair keeps 0.56 mA (tt).
Xtaila sa nbias vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=60 ad=69.6 as=69.6 pd=514.8 ps=514.8
Xtailb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=60 ad=69.6 as=69.6 pd=514.8 ps=514.8

* load each side
* load: lvt 18/0.5, four fingers of 4.5 um, keeps 0.19 V for the stage 2 tails at 85 C,
* ss and low resistors while the overdrive still holds THD at slow_cold
Xloada vdd gatea outn outn sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 nf=4 ad=4.93 as=4.93 pd=36.32 ps=36.32
Xloadb vdd gateb outp outp sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 nf=4 ad=4.93 as=4.93 pd=36.32 ps=36.32

* The p-well of each load sits in the deep n-well at vdd, tied to the output. Its junction
* to the deep n-well (sky130_fd_pr__model__parasitic__diode_pw2dn) is placed beside every
* instance by the level above, because Magic extracts no such device.

* bias the load gates
* gate: five triode units of 1.6/0.5 in parallel give about 1.15 kOhm (tt)
Xgatea1 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgatea2 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgatea3 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgatea4 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgatea5 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb1 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb2 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb3 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb4 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb5 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* bleed side a
* bleed: four 22/1 units, 88 um2, each with 1.65 kOhm degeneration, 11/12 of a DAC reference unit
Xbleeda1 outn vbleed bleeda1 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourcea1 vdd bleeda1 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xbleeda2 outn vbleed bleeda2 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourcea2 vdd bleeda2 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xbleeda3 outn vbleed bleeda3 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourcea3 vdd bleeda3 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xbleeda4 outn vbleed bleeda4 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourcea4 vdd bleeda4 vss sky130_fd_pr__res_high_po_0p69 l=2.2

* bleed side b
Xbleedb1 outp vbleed bleedb1 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourceb1 vdd bleedb1 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xbleedb2 outp vbleed bleedb2 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourceb2 vdd bleedb2 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xbleedb3 outp vbleed bleedb3 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourceb3 vdd bleedb3 vss sky130_fd_pr__res_high_po_0p69 l=2.2
Xbleedb4 outp vbleed bleedb4 vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
Xsourceb4 vdd bleedb4 vss sky130_fd_pr__res_high_po_0p69 l=2.2

.ends gain_stage
