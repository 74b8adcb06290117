* hunpeak gain stage

.subckt gain_stage vdd vss inp inn outp outn nbias pbias vbleed sa sb

* amplify the input
* pair: 16 fingers of 6 um, the widest that the drawn islands take, for a lower input offset
Xpaira outn inp sa sa sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28
Xpairb outp inn sb sb sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28

* Each pair side sits in two p-wells of its own inside the deep n-well at vdd, tied to
* the side's source, so the pair has no body effect and the tails keep their headroom.
* Their junctions hang on the ports sa and sb, where the level above places them.

* degenerate the pair
* triode: 28 lvt units of 2.35/0.5 across sa and sb, set against the wider pair's gm
Xdegm1 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm2 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm3 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm4 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm5 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm6 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm7 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm8 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm9 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm10 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm11 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm12 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm13 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm14 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm15 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm16 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm17 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm18 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm19 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm20 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm21 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm22 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm23 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm24 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm25 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm26 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm27 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xdegm28 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28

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
* load: lvt 15.8/0.5, four fingers of 3.95 um, for the overdrive that holds THD at slow_cold
* A narrower load lowers stage 2's input CM at the low-resistor corners. At 3.9 um one of
* eight samples left stage 2's tail sink at 148 mV at slow_cold_low_r, against 150 mV.
Xloada vdd gatea outn outn sky130_fd_pr__nfet_01v8_lvt w=15.8 l=0.5 nf=4 ad=4.582 as=4.582 pd=33.92 ps=33.92
Xloadb vdd gateb outp outp sky130_fd_pr__nfet_01v8_lvt w=15.8 l=0.5 nf=4 ad=4.582 as=4.582 pd=33.92 ps=33.92

* The p-well of each load sits in the deep n-well at vdd, tied to the output. Its junction
* to the deep n-well (sky130_fd_pr__model__parasitic__diode_pw2dn) is placed beside every
* instance by the level above, because Magic extracts no such device.

* bias the load gates
* gate: five triode units of 1.4/0.5 in parallel give about 1.3 kOhm (tt), which restores
* the peaking that the narrower loads' Cgs lost at code 26
Xgatea1 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xgatea2 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xgatea3 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xgatea4 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xgatea5 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xgateb1 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xgateb2 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xgateb3 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xgateb4 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xgateb5 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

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
