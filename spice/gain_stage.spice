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
* triode: sixteen lvt units of 1.875/0.5 give about 160 ohm across sa and sb (tt)
Xdegm1 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm2 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm3 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm4 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm5 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm6 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm7 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm8 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm9 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm10 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm11 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm12 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm13 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm14 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm15 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
Xdegm16 sa degate sb vss sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.5 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33

* bias the triode gates from the source nodes
* diodes: four 0.5/0.5 units a side at 10 uA each, the load's current density at mid code
* The diodes are standard-threshold devices under lvt triode units. The threshold step adds
* a nearly fixed part to the triode overdrive, which gives the units the temperature
* coefficient of the pair's and loads' 1/gm; lvt diodes left the gain 1.1 dB higher at 85 C.
Xdegsrc1 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc2 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc3 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc4 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc5 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc6 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc7 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegsrc8 degate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegdia1 degate degate sa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegdia2 degate degate sa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegdia3 degate degate sa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegdia4 degate degate sa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegdib1 degate degate sb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegdib2 degate degate sb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegdib3 degate degate sb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegdib4 degate degate sb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink the tails
* tail: 56 units of nbias (0.56 mA), 224 um2 for the load-current match
Xtaila sa nbias vss vss sky130_fd_pr__nfet_01v8 w=224 l=1 nf=56 ad=64.96 as=64.96 pd=480.48 ps=480.48
Xtailb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=224 l=1 nf=56 ad=64.96 as=64.96 pd=480.48 ps=480.48

* load each side
* load: lvt 14/0.5 gives Cgs near 35 fF and 0.28 V overdrive at mid code (tt)
Xloada vdd gatea outn outn sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
Xloadb vdd gateb outp outp sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32

* The p-well of each load sits in the deep n-well at vdd, tied to the output. Its junction
* to the deep n-well (sky130_fd_pr__model__parasitic__diode_pw2dn) is placed beside every
* instance by the level above, because Magic extracts no such device.

* bias the load gates
* gate: four triode units of 1.6/0.5 in parallel give about 1.4 kOhm (tt)
Xgatea1 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgatea2 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgatea3 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgatea4 gatea vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb1 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb2 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb3 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xgateb4 gateb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* bleed side a
* bleed: four 24/1 units, 96 um2, with 1.5 kOhm degeneration each
Xbleeda1 outn vbleed bleeda1 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xbleeda2 outn vbleed bleeda2 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xbleeda3 outn vbleed bleeda3 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xbleeda4 outn vbleed bleeda4 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xsourcea1 vdd bleeda1 vss sky130_fd_pr__res_high_po_0p69 l=2
Xsourcea2 vdd bleeda2 vss sky130_fd_pr__res_high_po_0p69 l=2
Xsourcea3 vdd bleeda3 vss sky130_fd_pr__res_high_po_0p69 l=2
Xsourcea4 vdd bleeda4 vss sky130_fd_pr__res_high_po_0p69 l=2

* bleed side b
Xbleedb1 outp vbleed bleedb1 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xbleedb2 outp vbleed bleedb2 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xbleedb3 outp vbleed bleedb3 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xbleedb4 outp vbleed bleedb4 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xsourceb1 vdd bleedb1 vss sky130_fd_pr__res_high_po_0p69 l=2
Xsourceb2 vdd bleedb2 vss sky130_fd_pr__res_high_po_0p69 l=2
Xsourceb3 vdd bleedb3 vss sky130_fd_pr__res_high_po_0p69 l=2
Xsourceb4 vdd bleedb4 vss sky130_fd_pr__res_high_po_0p69 l=2

.ends gain_stage
